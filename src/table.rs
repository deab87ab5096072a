//! Bilinear lookup in a table; a point off the grid is refused, never extrapolated.

use crate::model::Table;
use anyhow::Result;
use std::fmt;

/// A point this far past an end of an index, as a share of the index's largest magnitude,
/// is taken as on that end. It forgives the rounding of values read back from text.
const TOLERANCE: f64 = 1e-9;

#[derive(Debug, Clone, PartialEq)]
pub enum LookupError {
    OutOfRange { table: String, axis: &'static str, value: f64, first: f64, last: f64 },
    Garbled { table: String, reason: String },
}

impl fmt::Display for LookupError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            LookupError::OutOfRange { table, axis, value, first, last } => {
                write!(f, "{table}: {axis} value {value:e} lies outside {first:e} to {last:e}, and tables are not extrapolated")
            }
            LookupError::Garbled { table, reason } => write!(f, "{table}: {reason}"),
        }
    }
}

impl std::error::Error for LookupError {}

pub fn lookup(table: &Table, x: f64, y: f64) -> Result<f64> {
    let garbled = |reason: String| LookupError::Garbled { table: table.name.clone(), reason };
    check_index(&table.index_1).map_err(|e| garbled(format!("index_1 {e}")))?;
    check_index(&table.index_2).map_err(|e| garbled(format!("index_2 {e}")))?;
    if table.values.len() != table.index_1.len() {
        return Err(garbled(format!("values has {} rows but index_1 has {} entries", table.values.len(), table.index_1.len())).into());
    }
    for (row, values) in table.values.iter().enumerate() {
        if values.len() != table.index_2.len() {
            return Err(garbled(format!("values row {row} has {} entries but index_2 has {}", values.len(), table.index_2.len())).into());
        }
        if let Some(value) = values.iter().find(|v| !v.is_finite()) {
            return Err(garbled(format!("values row {row} holds {value}")).into());
        }
    }

    let (i0, i1, u) = place(table, "index_1", &table.index_1, x)?;
    let (j0, j1, v) = place(table, "index_2", &table.index_2, y)?;
    let row = |i: usize| lerp(table.values[i][j0], table.values[i][j1], v);
    Ok(lerp(row(i0), row(i1), u))
}

/// Linear interpolation in a curve ys over xs, under the same rules as `lookup`.
pub fn interpolate_1d(xs: &[f64], ys: &[f64], x: f64) -> Result<f64> {
    let garbled = |reason: String| LookupError::Garbled { table: "curve".into(), reason };
    check_index(xs).map_err(|e| garbled(format!("x {e}")))?;
    if ys.len() != xs.len() {
        return Err(garbled(format!("{} values for {} points", ys.len(), xs.len())).into());
    }
    if let Some(value) = ys.iter().find(|v| !v.is_finite()) {
        return Err(garbled(format!("values hold {value}")).into());
    }

    let (k0, k1, t) = bracket(xs, x).ok_or_else(|| LookupError::OutOfRange {
        table: "curve".into(),
        axis: "x",
        value: x,
        first: xs[0],
        last: xs[xs.len() - 1],
    })?;
    Ok(lerp(ys[k0], ys[k1], t))
}

fn check_index(index: &[f64]) -> std::result::Result<(), String> {
    if index.is_empty() {
        return Err("is empty".into());
    }
    if let Some(value) = index.iter().find(|v| !v.is_finite()) {
        return Err(format!("holds {value}"));
    }
    if let Some(n) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!("does not increase at entry {}: {:e} after {:e}", n + 1, index[n + 1], index[n]));
    }
    Ok(())
}

fn place(table: &Table, axis: &'static str, index: &[f64], value: f64) -> Result<(usize, usize, f64)> {
    bracket(index, value).ok_or_else(|| {
        LookupError::OutOfRange { table: table.name.clone(), axis, value, first: index[0], last: index[index.len() - 1] }.into()
    })
}

/// The entries either side of a value on a checked index, and the share of the way from the
/// lower to the upper; None when the value lies off the index.
fn bracket(index: &[f64], value: f64) -> Option<(usize, usize, f64)> {
    let first = index[0];
    let last = index[index.len() - 1];
    let slack = TOLERANCE * first.abs().max(last.abs());
    if !(value >= first - slack && value <= last + slack) {
        return None;
    }
    if index.len() == 1 {
        return Some((0, 0, 0.0));
    }

    let value = value.clamp(first, last);
    let upper = index.partition_point(|&p| p < value).clamp(1, index.len() - 1);
    let lower = upper - 1;
    Some((lower, upper, (value - index[lower]) / (index[upper] - index[lower])))
}

/// Written so that shares of exactly 0 and 1 return the end values unchanged.
fn lerp(a: f64, b: f64, share: f64) -> f64 {
    a * (1.0 - share) + b * share
}

/// A one-dimensional table (index_2 empty, one value a row) at `x`.
pub fn lookup_1d(table: &Table, x: f64) -> Result<f64> {
    if !table.index_2.is_empty() || table.values.iter().any(|row| row.len() != 1) {
        anyhow::bail!("{} is not a one-dimensional table", table.name);
    }
    let values: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
    anyhow::Context::with_context(interpolate_1d(&table.index_1, &values, x), || format!("{} at {:.3} ps", table.name, x * 1e12))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn interpolation_off_the_index() {
        let index = [10.0, 30.0, 100.0, 500.0];
        let values = [90.0, 95.0, 120.0, 800.0];
        assert!((interpolate_1d(&index, &values, 20.0).unwrap() - 92.5).abs() < 1e-12);
        // the last interval: 120 + (800 - 120) * 300 / 400 = 630
        assert!((interpolate_1d(&index, &values, 400.0).unwrap() - 630.0).abs() < 1e-12);
        assert_eq!(interpolate_1d(&index, &values, 500.0).unwrap(), 800.0);
        assert_eq!(interpolate_1d(&index, &values, 10.0).unwrap(), 90.0);
        assert!(interpolate_1d(&index, &values, 9.99).is_err());
        assert!(interpolate_1d(&index, &values, 500.01).is_err());
        assert!(interpolate_1d(&index, &values[..3], 20.0).is_err());
    }

    #[test]
    fn a_one_dimensional_table_is_read_off_its_rows() {
        let table = Table { name: "rise_constraint".into(), index_1: vec![1.0, 2.0, 4.0], index_2: vec![], values: vec![vec![10.0], vec![12.0], vec![20.0]] };
        assert!((lookup_1d(&table, 3.0).unwrap() - 16.0).abs() < 1e-12);
        assert!(lookup_1d(&table, 4.5).is_err());
        let mut square = table.clone();
        square.index_2 = vec![1.0];
        assert!(lookup_1d(&square, 3.0).is_err());
        let mut wide = table;
        wide.values[1].push(13.0);
        assert!(lookup_1d(&wide, 3.0).is_err());
    }


    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    /// Slew 10, 30, 100 ps by load 1, 4, 12 fF; the value at (i, j) is 1 + 10i + 100j + 7ij ps.
    fn grid() -> Table {
        let values = (0..3)
            .map(|i| (0..3).map(|j| (1 + 10 * i + 100 * j + 7 * i * j) as f64 * PS).collect())
            .collect();
        Table {
            name: "cell_rise".into(),
            index_1: vec![10.0 * PS, 30.0 * PS, 100.0 * PS],
            index_2: vec![1.0 * FF, 4.0 * FF, 12.0 * FF],
            values,
        }
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    fn out_of_range(table: &Table, x: f64, y: f64) -> (String, &'static str, f64) {
        let error = lookup(table, x, y).unwrap_err();
        match error.downcast_ref::<LookupError>() {
            Some(LookupError::OutOfRange { table, axis, value, .. }) => (table.clone(), *axis, *value),
            _ => panic!("expected a point out of range, got {error:#}"),
        }
    }

    fn garbled_reason(table: &Table) -> String {
        let error = lookup(table, 20.0 * PS, 2.0 * FF).unwrap_err();
        match error.downcast_ref::<LookupError>() {
            Some(LookupError::Garbled { table, reason }) => {
                assert_eq!(table, "cell_rise");
                reason.clone()
            }
            _ => panic!("expected a garbled table, got {error:#}"),
        }
    }

    #[test]
    fn inside_first_cell() {
        // a quarter along slew, a third along load: rows 103/3 and 140/3, so 449/12 ps
        let value = lookup(&grid(), 15.0 * PS, 2.0 * FF).unwrap();
        assert!(near(value, 449.0 / 12.0 * PS), "{value:e}");
    }

    #[test]
    fn inside_last_intervals() {
        // 0.6 along slew, 0.75 along load: rows 198.25 and 220.5, so 211.6 ps
        let value = lookup(&grid(), 72.0 * PS, 10.0 * FF).unwrap();
        assert!(near(value, 211.6 * PS), "{value:e}");
    }

    #[test]
    fn on_grid_points() {
        let table = grid();
        assert_eq!(lookup(&table, 30.0 * PS, 4.0 * FF).unwrap(), table.values[1][1]);
        assert_eq!(lookup(&table, 10.0 * PS, 12.0 * FF).unwrap(), table.values[0][2]);
        assert_eq!(lookup(&table, 100.0 * PS, 1.0 * FF).unwrap(), table.values[2][0]);
    }

    #[test]
    fn rounding_at_the_ends_is_forgiven() {
        let table = grid();
        let value = lookup(&table, 100.0 * PS * (1.0 + 1e-12), 1.0 * FF * (1.0 - 1e-12)).unwrap();
        assert_eq!(value, table.values[2][0]);
    }

    #[test]
    fn points_past_each_end_fail() {
        let table = grid();
        let cases = [
            (10.0 * PS * (1.0 - 1e-6), 2.0 * FF, "index_1"),
            (100.0 * PS * (1.0 + 1e-6), 2.0 * FF, "index_1"),
            (20.0 * PS, 1.0 * FF * (1.0 - 1e-6), "index_2"),
            (20.0 * PS, 12.0 * FF * (1.0 + 1e-6), "index_2"),
            (f64::NAN, 2.0 * FF, "index_1"),
        ];
        for (x, y, axis) in cases {
            let (name, found, value) = out_of_range(&table, x, y);
            assert_eq!((name.as_str(), found), ("cell_rise", axis), "at ({x:e}, {y:e})");
            let expected = if axis == "index_1" { x } else { y };
            assert!(value == expected || (value.is_nan() && expected.is_nan()));
        }

        let message = format!("{:#}", lookup(&table, 20.0 * PS, 13.0 * FF).unwrap_err());
        assert!(message.starts_with(&format!("cell_rise: index_2 value {:e}", 13.0 * FF)), "{message}");
    }

    #[test]
    fn garbled_tables_fail() {
        let mut short_rows = grid();
        short_rows.values.pop();
        assert!(garbled_reason(&short_rows).contains("2 rows but index_1 has 3"));

        let mut short_row = grid();
        short_row.values[1].pop();
        assert!(garbled_reason(&short_row).contains("row 1 has 2 entries"));

        let mut flat = grid();
        flat.index_2[2] = flat.index_2[1];
        assert!(garbled_reason(&flat).starts_with("index_2 does not increase at entry 2"));

        let mut reversed = grid();
        reversed.index_1.reverse();
        assert!(garbled_reason(&reversed).starts_with("index_1 does not increase at entry 1"));

        let mut empty = grid();
        empty.index_1.clear();
        assert!(garbled_reason(&empty).starts_with("index_1 is empty"));
    }

    #[test]
    fn curve() {
        let xs = [0.0, 1.0, 4.0];
        let ys = [2.0, 5.0, -1.0];
        assert!(near(interpolate_1d(&xs, &ys, 2.5).unwrap(), 2.0));
        assert_eq!(interpolate_1d(&xs, &ys, 1.0).unwrap(), 5.0);
        assert!(interpolate_1d(&xs, &ys, 4.5).is_err());
        assert!(interpolate_1d(&xs, &ys[..2], 0.5).is_err());
        assert!(interpolate_1d(&[1.0, 1.0], &[0.0, 1.0], 1.0).is_err());
    }
}
