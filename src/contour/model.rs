//! The model of a setup-hold contour between the points the tracer visited and across the
//! slew pairs it traced. Along one contour, setup and hold are each a monotone cubic in the
//! normalised arc length t, so the model never turns back between visited points. Across
//! slew pairs, the models' points at the same t are interpolated bilinearly, never
//! extrapolated. contours.csv holds the visited points and samples of the model.

use crate::model::Contour;
use anyhow::Result;
use std::fmt;

/// contours.csv opens with this line; times are in picoseconds with 4 decimals.
pub const CSV_HEADER: &str = "cell,pin,edge,clock_slew_ps,data_slew_ps,setup_ps,hold_ps,kind";

const CSV_FIELDS: usize = 8;

/// A slew this far past an end of the traced slews, as a share of the larger end, is taken
/// as on that end, as in table lookups.
const SLEW_TOLERANCE: f64 = 1e-9;

/// How far t may stray past 0 or 1 and still be taken as the end.
const T_TOLERANCE: f64 = 1e-12;

/// Neighbouring points closer than this share of the contour's length are refused as a
/// repeat. The model between two such points could round onto one of them.
const REPEAT: f64 = 1e-9;

#[derive(Debug, Clone, PartialEq)]
pub enum ContourError {
    Garbled { cell: String, edge: String, clock_slew: f64, data_slew: f64, reason: String },
    NoContours,
    MixedArcs { first: String, other: String },
    DuplicatePair { arc: String, clock_slew: f64, data_slew: f64 },
    MissingPair { arc: String, clock_slew: f64, data_slew: f64 },
    OutOfRange { arc: String, axis: &'static str, value: f64, first: f64, last: f64 },
    GarbledCsv { line: usize, reason: String },
}

impl fmt::Display for ContourError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ContourError::Garbled { cell, edge, clock_slew, data_slew, reason } => {
                write!(f, "{cell} {edge} contour at clock slew {} ps, data slew {} ps: {reason}", ps(*clock_slew), ps(*data_slew))
            }
            ContourError::NoContours => write!(f, "a contour set needs at least one contour"),
            ContourError::MixedArcs { first, other } => {
                write!(f, "a contour set holds both {first} and {other}; it takes the contours of one arc and edge")
            }
            ContourError::DuplicatePair { arc, clock_slew, data_slew } => {
                write!(f, "{arc}: two contours at clock slew {} ps, data slew {} ps", ps(*clock_slew), ps(*data_slew))
            }
            ContourError::MissingPair { arc, clock_slew, data_slew } => write!(
                f,
                "{arc}: no contour at clock slew {} ps, data slew {} ps; the traced pairs must take every clock slew with every data slew",
                ps(*clock_slew),
                ps(*data_slew)
            ),
            ContourError::OutOfRange { arc, axis, value, first, last } => {
                write!(f, "{arc}: {axis} value {value:e} lies outside {first:e} to {last:e}, and contours are not extrapolated")
            }
            ContourError::GarbledCsv { line, reason } => write!(f, "line {line}: {reason}"),
        }
    }
}

impl std::error::Error for ContourError {}

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

fn arc_name(contour: &Contour) -> String {
    format!("{} {} to {} {}", contour.cell, contour.related_pin, contour.pin, contour.edge)
}

/// One contour as setup(t) and hold(t), t the arc length from the setup end over the whole.
#[derive(Debug, Clone, PartialEq)]
pub struct ContourModel {
    arc: String,
    t: Vec<f64>,
    setup: Monotone,
    hold: Monotone,
}

impl ContourModel {
    pub fn new(contour: &Contour) -> Result<Self> {
        let garbled = |reason: String| ContourError::Garbled {
            cell: contour.cell.clone(),
            edge: contour.edge.clone(),
            clock_slew: contour.clock_slew,
            data_slew: contour.data_slew,
            reason,
        };
        let points = &contour.points;

        // shape of the list
        if points.len() < 2 {
            return Err(garbled(format!("has {} point(s), and a contour needs at least 2", points.len())).into());
        }
        if !contour.clock_slew.is_finite() || !contour.data_slew.is_finite() {
            return Err(garbled("the slews are not finite".into()).into());
        }
        if let Some(k) = points.iter().position(|(setup, hold)| !setup.is_finite() || !hold.is_finite()) {
            return Err(garbled(format!("point {k} is ({}, {})", points[k].0, points[k].1)).into());
        }
        for k in 1..points.len() {
            let ((setup_before, hold_before), (setup, hold)) = (points[k - 1], points[k]);
            if setup < setup_before {
                return Err(garbled(format!("setup falls at point {k}: {} ps after {} ps", ps(setup), ps(setup_before))).into());
            }
            if hold > hold_before {
                return Err(garbled(format!("hold rises at point {k}: {} ps after {} ps", ps(hold), ps(hold_before))).into());
            }
        }

        // arc length
        let steps: Vec<f64> = points.windows(2).map(|pair| (pair[1].0 - pair[0].0).hypot(pair[1].1 - pair[0].1)).collect();
        let length: f64 = steps.iter().sum();
        if let Some(k) = steps.iter().position(|&step| step <= REPEAT * length) {
            return Err(garbled(format!("point {} repeats point {k}", k + 1)).into());
        }
        let mut t = Vec::with_capacity(points.len());
        let mut walked = 0.0;
        t.push(0.0);
        for step in &steps[..steps.len() - 1] {
            walked += step;
            t.push(walked / length);
        }
        t.push(1.0);

        let setup = Monotone::new(&t, points.iter().map(|p| p.0).collect());
        let hold = Monotone::new(&t, points.iter().map(|p| p.1).collect());
        let arc = format!("{} at clock slew {} ps, data slew {} ps", arc_name(contour), ps(contour.clock_slew), ps(contour.data_slew));
        Ok(ContourModel { arc, t, setup, hold })
    }

    /// (setup, hold) at t, seconds.
    pub fn at(&self, t: f64) -> Result<(f64, f64)> {
        Ok(self.point(check_t(&self.arc, t)?))
    }

    pub fn visited_t(&self) -> Vec<f64> {
        self.t.clone()
    }

    /// (t, setup, hold) midway in t between each pair of neighbouring visited points.
    pub fn midpoints(&self) -> Vec<(f64, f64, f64)> {
        self.t
            .windows(2)
            .map(|pair| {
                let t = 0.5 * (pair[0] + pair[1]);
                let (setup, hold) = self.point(t);
                (t, setup, hold)
            })
            .collect()
    }

    /// The model at a t already checked to lie in [0, 1].
    fn point(&self, t: f64) -> (f64, f64) {
        let upper = self.t.partition_point(|&visited| visited <= t).clamp(1, self.t.len() - 1);
        let lower = upper - 1;
        if t == self.t[upper] {
            return (self.setup.values[upper], self.hold.values[upper]);
        }
        let width = self.t[upper] - self.t[lower];
        let share = (t - self.t[lower]) / width;
        (self.setup.between(lower, width, share), self.hold.between(lower, width, share))
    }
}

fn check_t(arc: &str, t: f64) -> Result<f64> {
    if !(-T_TOLERANCE..=1.0 + T_TOLERANCE).contains(&t) {
        return Err(ContourError::OutOfRange { arc: arc.to_string(), axis: "t", value: t, first: 0.0, last: 1.0 }.into());
    }
    Ok(t.clamp(0.0, 1.0))
}

/// A monotone piecewise cubic Hermite curve through values at the model's t.
#[derive(Debug, Clone, PartialEq)]
struct Monotone {
    values: Vec<f64>,
    slopes: Vec<f64>,
}

impl Monotone {
    /// Slopes by Fritsch and Carlson: the mean of the neighbouring secants, zero where the
    /// data turn or stand still, then scaled back into the circle of radius 3 in units of
    /// each interval's secant, inside which the cubic cannot overshoot.
    fn new(t: &[f64], values: Vec<f64>) -> Self {
        let last = values.len() - 1;
        let secants: Vec<f64> = (0..last).map(|k| (values[k + 1] - values[k]) / (t[k + 1] - t[k])).collect();

        // starting slopes
        let mut slopes = vec![0.0; values.len()];
        slopes[0] = secants[0];
        slopes[last] = secants[last - 1];
        for k in 1..last {
            let (before, after) = (secants[k - 1], secants[k]);
            if (before > 0.0 && after > 0.0) || (before < 0.0 && after < 0.0) {
                slopes[k] = 0.5 * (before + after);
            }
        }

        // overshoot limit
        for (k, &secant) in secants.iter().enumerate() {
            if secant == 0.0 {
                slopes[k] = 0.0;
                slopes[k + 1] = 0.0;
                continue;
            }
            let alpha = slopes[k] / secant;
            let beta = slopes[k + 1] / secant;
            let radius = alpha.hypot(beta);
            if radius > 3.0 {
                slopes[k] = 3.0 / radius * alpha * secant;
                slopes[k + 1] = 3.0 / radius * beta * secant;
            }
        }
        Monotone { values, slopes }
    }

    /// The value a share of the way along interval k, which is width wide in t.
    fn between(&self, k: usize, width: f64, share: f64) -> f64 {
        let (start, end) = (self.values[k], self.values[k + 1]);
        let (start_slope, end_slope) = (self.slopes[k], self.slopes[k + 1]);
        let rest = 1.0 - share;
        let value = start
            + (end - start) * share * share * (3.0 - 2.0 * share)
            + width * share * rest * (start_slope * rest - end_slope * share);

        // Rounding can put the value a hair past an end of the interval; clamping it back
        // keeps the model monotone across the visited points too.
        value.clamp(start.min(end), start.max(end))
    }
}

/// The contours of one cell, clock pin, data pin and edge over a full grid of slew pairs.
#[derive(Debug, Clone, PartialEq)]
pub struct ContourSet {
    arc: String,
    clock_slews: Vec<f64>,
    data_slews: Vec<f64>,
    /// models[i][j] at clock_slews[i], data_slews[j]
    models: Vec<Vec<ContourModel>>,
}

impl ContourSet {
    pub fn new(contours: Vec<Contour>) -> Result<Self> {
        let Some(first) = contours.first() else {
            return Err(ContourError::NoContours.into());
        };
        let arc = arc_name(first);
        let same_arc = |c: &Contour| {
            c.cell == first.cell && c.related_pin == first.related_pin && c.pin == first.pin && c.edge == first.edge
        };
        if let Some(other) = contours.iter().find(|c| !same_arc(c)) {
            return Err(ContourError::MixedArcs { first: arc, other: arc_name(other) }.into());
        }
        let models = contours.iter().map(ContourModel::new).collect::<Result<Vec<_>>>()?;

        // slew grid
        let clock_slews = distinct(contours.iter().map(|c| c.clock_slew).collect());
        let data_slews = distinct(contours.iter().map(|c| c.data_slew).collect());
        let mut grid: Vec<Vec<Option<ContourModel>>> = vec![vec![None; data_slews.len()]; clock_slews.len()];
        for (contour, model) in contours.iter().zip(models) {
            let cell = &mut grid[nearest(&clock_slews, contour.clock_slew)][nearest(&data_slews, contour.data_slew)];
            if cell.is_some() {
                let (clock_slew, data_slew) = (contour.clock_slew, contour.data_slew);
                return Err(ContourError::DuplicatePair { arc, clock_slew, data_slew }.into());
            }
            *cell = Some(model);
        }

        let mut models = Vec::with_capacity(clock_slews.len());
        for (row, &clock_slew) in grid.into_iter().zip(&clock_slews) {
            let mut kept = Vec::with_capacity(data_slews.len());
            for (model, &data_slew) in row.into_iter().zip(&data_slews) {
                match model {
                    Some(model) => kept.push(model),
                    None => return Err(ContourError::MissingPair { arc, clock_slew, data_slew }.into()),
                }
            }
            models.push(kept);
        }
        Ok(ContourSet { arc, clock_slews, data_slews, models })
    }

    /// (setup, hold) at t of the contour at a slew pair, interpolated between traced pairs.
    pub fn lookup(&self, clock_slew: f64, data_slew: f64, t: f64) -> Result<(f64, f64)> {
        let (i0, i1, u) = self.place("clock_slew", &self.clock_slews, clock_slew)?;
        let (j0, j1, v) = self.place("data_slew", &self.data_slews, data_slew)?;
        let t = check_t(&self.arc, t)?;

        let corner = |i: usize, j: usize| self.models[i][j].point(t);
        let row = |i: usize| {
            let (low, high) = (corner(i, j0), corner(i, j1));
            (lerp(low.0, high.0, v), lerp(low.1, high.1, v))
        };
        let (low, high) = (row(i0), row(i1));
        Ok((lerp(low.0, high.0, u), lerp(low.1, high.1, u)))
    }

    fn place(&self, axis: &'static str, index: &[f64], value: f64) -> Result<(usize, usize, f64)> {
        bracket(index, value).ok_or_else(|| {
            let (first, last) = (index[0], index[index.len() - 1]);
            ContourError::OutOfRange { arc: self.arc.clone(), axis, value, first, last }.into()
        })
    }
}

/// Sorted slews with those that differ only by rounding taken as one.
fn distinct(mut slews: Vec<f64>) -> Vec<f64> {
    slews.sort_by(f64::total_cmp);
    let mut kept: Vec<f64> = Vec::with_capacity(slews.len());
    for slew in slews {
        match kept.last() {
            Some(&last) if slew - last <= SLEW_TOLERANCE * slew.abs().max(last.abs()) => {}
            _ => kept.push(slew),
        }
    }
    kept
}

fn nearest(index: &[f64], value: f64) -> usize {
    (0..index.len()).min_by(|&a, &b| (index[a] - value).abs().total_cmp(&(index[b] - value).abs())).unwrap()
}

/// The entries either side of a value and the share of the way from the lower to the upper;
/// None when the value lies off the index.
fn bracket(index: &[f64], value: f64) -> Option<(usize, usize, f64)> {
    let first = index[0];
    let last = index[index.len() - 1];
    let slack = SLEW_TOLERANCE * first.abs().max(last.abs());
    if !(first - slack..=last + slack).contains(&value) {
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

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PointKind {
    Visited,
    Interpolated,
}

impl PointKind {
    pub fn name(self) -> &'static str {
        match self {
            PointKind::Visited => "visited",
            PointKind::Interpolated => "interpolated",
        }
    }
}

/// One line of contours.csv. Times are in seconds here and picoseconds in the file.
#[derive(Debug, Clone, PartialEq)]
pub struct CsvRow {
    pub cell: String,
    /// the data pin
    pub pin: String,
    pub edge: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub setup: f64,
    pub hold: f64,
    pub kind: PointKind,
}

/// The visited points of a contour, with per_interval points of its model evenly spaced in t
/// inside each interval between them.
pub fn csv_rows(model: &ContourModel, contour: &Contour, per_interval: usize) -> Vec<CsvRow> {
    let row = |(setup, hold): (f64, f64), kind: PointKind| CsvRow {
        cell: contour.cell.clone(),
        pin: contour.pin.clone(),
        edge: contour.edge.clone(),
        clock_slew: contour.clock_slew,
        data_slew: contour.data_slew,
        setup,
        hold,
        kind,
    };

    let mut rows = vec![row(model.point(model.t[0]), PointKind::Visited)];
    for pair in model.t.windows(2) {
        for step in 1..=per_interval {
            let t = pair[0] + (pair[1] - pair[0]) * step as f64 / (per_interval + 1) as f64;
            rows.push(row(model.point(t), PointKind::Interpolated));
        }
        rows.push(row(model.point(pair[1]), PointKind::Visited));
    }
    rows
}

pub fn write_csv(rows: &[CsvRow]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for row in rows {
        out.push_str(&format!(
            "{},{},{},{:.4},{:.4},{:.4},{:.4},{}\n",
            row.cell,
            row.pin,
            row.edge,
            row.clock_slew * 1e12,
            row.data_slew * 1e12,
            row.setup * 1e12,
            row.hold * 1e12,
            row.kind.name()
        ));
    }
    out
}

pub fn read_csv(text: &str) -> Result<Vec<CsvRow>> {
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));
    match lines.next() {
        Some((_, header)) if header == CSV_HEADER => {}
        Some((line, header)) => {
            return Err(ContourError::GarbledCsv { line, reason: format!("the header reads {header:?}, not {CSV_HEADER:?}") }.into())
        }
        None => return Err(ContourError::GarbledCsv { line: 1, reason: "the file is empty".into() }.into()),
    }

    let columns: Vec<&str> = CSV_HEADER.split(',').collect();
    let mut rows = Vec::new();
    for (line, text) in lines {
        let garbled = |reason: String| ContourError::GarbledCsv { line, reason };
        let fields: Vec<&str> = text.split(',').collect();
        if fields.len() != CSV_FIELDS {
            return Err(garbled(format!("has {} fields, not {CSV_FIELDS}", fields.len())).into());
        }
        let seconds = |column: usize| -> std::result::Result<f64, ContourError> {
            match fields[column].trim().parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value / 1e12),
                _ => Err(garbled(format!("{} is {:?}, not a number", columns[column], fields[column]))),
            }
        };
        let kind = match fields[7] {
            "visited" => PointKind::Visited,
            "interpolated" => PointKind::Interpolated,
            other => return Err(garbled(format!("kind {other:?} is neither visited nor interpolated")).into()),
        };
        rows.push(CsvRow {
            cell: fields[0].to_string(),
            pin: fields[1].to_string(),
            edge: fields[2].to_string(),
            clock_slew: seconds(3)?,
            data_slew: seconds(4)?,
            setup: seconds(5)?,
            hold: seconds(6)?,
            kind,
        });
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn contour(clock_slew: f64, data_slew: f64, points: &[(f64, f64)]) -> Contour {
        Contour {
            cell: "sky130_fd_sc_hd__dfxtp_1".into(),
            related_pin: "CLK".into(),
            pin: "D".into(),
            edge: "rise".into(),
            clock_slew: clock_slew * PS,
            data_slew: data_slew * PS,
            tcq0: 310.0 * PS,
            criterion: 31.0 * PS,
            points: points.iter().map(|&(setup, hold)| (setup * PS, hold * PS)).collect(),
        }
    }

    /// Nearly vertical at the setup end with one step of setup standing still, a sharp knee,
    /// then long nearly horizontal steps.
    fn uneven() -> Contour {
        contour(
            50.0,
            50.0,
            &[
                (80.0, 150.0),
                (80.0, 120.0),
                (80.3, 95.0),
                (81.5, 70.0),
                (84.0, 45.0),
                (86.0, 33.0),
                (87.0, 32.2),
                (130.0, 30.5),
                (170.0, 29.0),
                (230.0, 27.5),
            ],
        )
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1.0 * PS)
    }

    fn garbled_reason(contour: &Contour) -> String {
        let error = ContourModel::new(contour).unwrap_err();
        match error.downcast_ref::<ContourError>() {
            Some(ContourError::Garbled { cell, edge, clock_slew, data_slew, reason }) => {
                assert_eq!((cell.as_str(), edge.as_str()), ("sky130_fd_sc_hd__dfxtp_1", "rise"));
                assert_eq!((*clock_slew, *data_slew), (contour.clock_slew, contour.data_slew));
                reason.clone()
            }
            _ => panic!("expected a garbled contour, got {error:#}"),
        }
    }

    fn out_of_range(set: &ContourSet, clock_slew: f64, data_slew: f64, t: f64) -> (&'static str, f64) {
        let error = set.lookup(clock_slew, data_slew, t).unwrap_err();
        match error.downcast_ref::<ContourError>() {
            Some(ContourError::OutOfRange { axis, value, .. }) => (*axis, *value),
            _ => panic!("expected a lookup out of range, got {error:#}"),
        }
    }

    /// Straight contours, so the model at t is the point a share t along each line. The middle
    /// points sit off the middle of the line, which only an arc-length t reads correctly.
    fn two_by_two() -> Vec<Contour> {
        vec![
            contour(10.0, 20.0, &[(100.0, 60.0), (130.0, 30.0), (140.0, 20.0)]),
            contour(10.0, 100.0, &[(120.0, 80.0), (200.0, 0.0)]),
            contour(50.0, 20.0, &[(108.0, 70.0), (112.0, 66.0), (148.0, 30.0)]),
            contour(50.0, 100.0, &[(130.0, 90.0), (250.0, -30.0)]),
        ]
    }

    #[test]
    fn model_is_monotone_between_uneven_points() {
        let model = ContourModel::new(&uneven()).unwrap();
        let samples: Vec<(f64, f64)> = (0..200).map(|k| model.at(k as f64 / 199.0).unwrap()).collect();
        for (k, pair) in samples.windows(2).enumerate() {
            assert!(pair[1].0 >= pair[0].0, "setup falls after sample {k}: {:?}", pair);
            assert!(pair[1].1 <= pair[0].1, "hold rises after sample {k}: {:?}", pair);
        }
    }

    #[test]
    fn model_passes_through_visited_points() {
        let contour = uneven();
        let model = ContourModel::new(&contour).unwrap();
        let t = model.visited_t();
        assert_eq!(t.len(), contour.points.len());
        assert_eq!((t[0], t[t.len() - 1]), (0.0, 1.0));
        for (k, &t) in t.iter().enumerate() {
            assert_eq!(model.at(t).unwrap(), contour.points[k], "point {k}");
        }
    }

    #[test]
    fn t_follows_arc_length() {
        // steps of 5 and 10 ps along the plane, whatever the direction
        let model = ContourModel::new(&contour(50.0, 50.0, &[(0.0, 20.0), (3.0, 16.0), (9.0, 8.0)])).unwrap();
        let t = model.visited_t();
        assert!(near(t[1], 1.0 / 3.0), "{t:?}");
    }

    #[test]
    fn midpoints_lie_between_neighbours_and_off_visited_points() {
        let contour = uneven();
        let model = ContourModel::new(&contour).unwrap();
        let t = model.visited_t();
        let midpoints = model.midpoints();
        assert_eq!(midpoints.len(), contour.points.len() - 1);
        for (k, &(mid_t, setup, hold)) in midpoints.iter().enumerate() {
            let ((setup_before, hold_before), (setup_after, hold_after)) = (contour.points[k], contour.points[k + 1]);
            assert!(t[k] < mid_t && mid_t < t[k + 1], "interval {k}");
            assert!(setup_before <= setup && setup <= setup_after, "interval {k}");
            assert!(hold_after <= hold && hold <= hold_before, "interval {k}");
            assert!(!contour.points.contains(&(setup, hold)), "interval {k}");
            assert_eq!(model.at(mid_t).unwrap(), (setup, hold));
        }
    }

    #[test]
    fn t_outside_the_contour_fails() {
        let model = ContourModel::new(&uneven()).unwrap();
        assert_eq!(model.at(1.0 + 1e-13).unwrap(), model.at(1.0).unwrap());
        assert_eq!(model.at(-1e-13).unwrap(), model.at(0.0).unwrap());
        for t in [-1e-9, 1.0 + 1e-9, f64::NAN] {
            let error = model.at(t).unwrap_err();
            assert!(matches!(error.downcast_ref::<ContourError>(), Some(ContourError::OutOfRange { axis: "t", .. })), "{error:#}");
        }
    }

    #[test]
    fn garbled_contours_fail() {
        let mut rising = uneven();
        rising.points[3].1 = 96.0 * PS;
        assert!(garbled_reason(&rising).starts_with("hold rises at point 3"));

        let mut falling = uneven();
        falling.points[4].0 = 81.0 * PS;
        assert!(garbled_reason(&falling).starts_with("setup falls at point 4"));

        let mut nan = uneven();
        nan.points[2].1 = f64::NAN;
        assert!(garbled_reason(&nan).starts_with("point 2 is"));

        let mut single = uneven();
        single.points.truncate(1);
        assert!(garbled_reason(&single).starts_with("has 1 point"));

        let mut repeat = uneven();
        repeat.points.insert(5, repeat.points[5]);
        assert!(garbled_reason(&repeat).starts_with("point 6 repeats point 5"));

        let message = format!("{:#}", ContourModel::new(&single).unwrap_err());
        assert!(message.starts_with("sky130_fd_sc_hd__dfxtp_1 rise contour at clock slew 50.00 ps, data slew 50.00 ps"), "{message}");
    }

    #[test]
    fn two_by_two_grid_off_both_axes() {
        // at t 0.25 the corners are (110, 50), (140, 60), (118, 60) and (160, 60) ps; clock
        // 20 ps is 0.25 along, data 40 ps 0.25 along: rows (117.5, 52.5) and (128.5, 60)
        let mut contours = two_by_two();
        contours.reverse();
        let set = ContourSet::new(contours).unwrap();
        let (setup, hold) = set.lookup(20.0 * PS, 40.0 * PS, 0.25).unwrap();
        assert!(near(setup, 120.25 * PS), "{setup:e}");
        assert!(near(hold, 54.375 * PS), "{hold:e}");

        // on a traced pair the set gives that contour's model
        let model = ContourModel::new(&two_by_two()[2]).unwrap();
        for t in [0.0, 0.3, 0.7, 1.0] {
            assert_eq!(set.lookup(50.0 * PS, 20.0 * PS, t).unwrap(), model.at(t).unwrap());
        }
    }

    #[test]
    fn three_by_three_grid_in_last_intervals() {
        // contour (i, j) runs straight from (100 + 10i + 20j + 5ij, 80 + 4i - 6j) ps by
        // (40 + 10i, -60 - 10j) ps, so at t 0.5 setup is 120 + 15i + 20j + 5ij ps and hold
        // 50 + 4i - 11j ps. Clock 140 ps is i = 1.6 and data 325 ps is j = 1.75.
        let clock_slews = [10.0, 50.0, 200.0];
        let data_slews = [20.0, 100.0, 400.0];
        let mut contours = Vec::new();
        for (i, &clock_slew) in clock_slews.iter().enumerate() {
            for (j, &data_slew) in data_slews.iter().enumerate() {
                let (i, j) = (i as f64, j as f64);
                let start = (100.0 + 10.0 * i + 20.0 * j + 5.0 * i * j, 80.0 + 4.0 * i - 6.0 * j);
                let end = (start.0 + 40.0 + 10.0 * i, start.1 - 60.0 - 10.0 * j);
                contours.push(contour(clock_slew, data_slew, &[start, end]));
            }
        }
        let set = ContourSet::new(contours).unwrap();
        let (setup, hold) = set.lookup(140.0 * PS, 325.0 * PS, 0.5).unwrap();
        assert!(near(setup, 193.0 * PS), "{setup:e}");
        assert!(near(hold, 37.15 * PS), "{hold:e}");
    }

    #[test]
    fn lookups_past_each_end_fail() {
        let set = ContourSet::new(two_by_two()).unwrap();
        let cases = [
            (10.0 * PS * (1.0 - 1e-6), 40.0 * PS, "clock_slew"),
            (50.0 * PS * (1.0 + 1e-6), 40.0 * PS, "clock_slew"),
            (20.0 * PS, 20.0 * PS * (1.0 - 1e-6), "data_slew"),
            (20.0 * PS, 100.0 * PS * (1.0 + 1e-6), "data_slew"),
        ];
        for (clock_slew, data_slew, axis) in cases {
            let (found, value) = out_of_range(&set, clock_slew, data_slew, 0.5);
            assert_eq!(found, axis, "at ({clock_slew:e}, {data_slew:e})");
            assert_eq!(value, if axis == "clock_slew" { clock_slew } else { data_slew });
        }
        assert_eq!(out_of_range(&set, 20.0 * PS, 40.0 * PS, 1.5), ("t", 1.5));

        // rounding at an end is forgiven
        assert!(set.lookup(50.0 * PS * (1.0 + 1e-12), 20.0 * PS * (1.0 - 1e-12), 0.5).is_ok());

        let message = format!("{:#}", set.lookup(60.0 * PS, 40.0 * PS, 0.5).unwrap_err());
        assert!(message.starts_with("sky130_fd_sc_hd__dfxtp_1 CLK to D rise: clock_slew value"), "{message}");
    }

    #[test]
    fn single_clock_slew_must_be_hit() {
        let set = ContourSet::new(vec![
            contour(30.0, 20.0, &[(100.0, 60.0), (140.0, 20.0)]),
            contour(30.0, 100.0, &[(120.0, 80.0), (200.0, 0.0)]),
        ])
        .unwrap();
        let (setup, hold) = set.lookup(30.0 * PS, 60.0 * PS, 0.5).unwrap();
        assert!(near(setup, 140.0 * PS) && near(hold, 40.0 * PS), "({setup:e}, {hold:e})");
        assert!(set.lookup(30.0 * PS * (1.0 + 1e-12), 60.0 * PS, 0.5).is_ok());
        assert_eq!(out_of_range(&set, 31.0 * PS, 60.0 * PS, 0.5), ("clock_slew", 31.0 * PS));
        assert_eq!(out_of_range(&set, 29.0 * PS, 60.0 * PS, 0.5), ("clock_slew", 29.0 * PS));
    }

    #[test]
    fn garbled_sets_fail() {
        let error = |contours: Vec<Contour>| ContourSet::new(contours).unwrap_err().downcast::<ContourError>().unwrap();

        assert_eq!(error(Vec::new()), ContourError::NoContours);

        let mut mixed = two_by_two();
        mixed[3].edge = "fall".into();
        assert!(matches!(error(mixed), ContourError::MixedArcs { other, .. } if other.ends_with("D fall")));

        let mut duplicate = two_by_two();
        duplicate.push(duplicate[1].clone());
        assert!(matches!(error(duplicate), ContourError::DuplicatePair { clock_slew, data_slew, .. }
            if clock_slew == 10.0 * PS && data_slew == 100.0 * PS));

        let mut hole = two_by_two();
        hole.remove(2);
        assert!(matches!(error(hole), ContourError::MissingPair { clock_slew, data_slew, .. }
            if clock_slew == 50.0 * PS && data_slew == 20.0 * PS));

        let mut garbled = two_by_two();
        garbled[0].points.truncate(1);
        assert!(matches!(error(garbled), ContourError::Garbled { .. }));
    }

    #[test]
    fn csv_round_trip() {
        let contour = uneven();
        let model = ContourModel::new(&contour).unwrap();
        let rows = csv_rows(&model, &contour, 3);
        assert_eq!(rows.len(), 10 + 9 * 3);
        let visited: Vec<(f64, f64)> =
            rows.iter().filter(|row| row.kind == PointKind::Visited).map(|row| (row.setup, row.hold)).collect();
        assert_eq!(visited, contour.points);
        assert!(rows[1..4].iter().all(|row| row.kind == PointKind::Interpolated));

        let text = write_csv(&rows);
        assert!(text.starts_with(&format!("{CSV_HEADER}\nsky130_fd_sc_hd__dfxtp_1,D,rise,50.0000,50.0000,80.0000,150.0000,visited\n")), "{text}");
        let back = read_csv(&text).unwrap();
        assert_eq!(back.len(), rows.len());
        for (read, written) in back.iter().zip(&rows) {
            assert_eq!((&read.cell, &read.pin, &read.edge, read.kind), (&written.cell, &written.pin, &written.edge, written.kind));
            for (a, b) in [(read.clock_slew, written.clock_slew), (read.data_slew, written.data_slew), (read.setup, written.setup), (read.hold, written.hold)] {
                assert!((a - b).abs() <= 0.5e-4 * PS * (1.0 + 1e-9), "{a:e} against {b:e}");
            }
        }
        assert_eq!(write_csv(&back), text);
    }

    #[test]
    fn garbled_csv_lines_fail() {
        let contour = uneven();
        let text = write_csv(&csv_rows(&ContourModel::new(&contour).unwrap(), &contour, 1));
        let line_of = |text: &str| match read_csv(text).unwrap_err().downcast::<ContourError>().unwrap() {
            ContourError::GarbledCsv { line, reason } => (line, reason),
            other => panic!("expected a garbled line, got {other}"),
        };
        let with_line = |number: usize, replacement: &str| {
            let mut lines: Vec<&str> = text.lines().collect();
            lines[number - 1] = replacement;
            lines.join("\n")
        };

        let (line, reason) = line_of(&with_line(4, "sky130_fd_sc_hd__dfxtp_1,D,rise,50.0000,50.0000,80.1000,visited"));
        assert_eq!(line, 4);
        assert!(reason.contains("7 fields"), "{reason}");

        let (line, reason) = line_of(&with_line(5, "sky130_fd_sc_hd__dfxtp_1,D,rise,50.0000,50.0000,80.1000,120.0000,traced"));
        assert_eq!(line, 5);
        assert!(reason.contains("\"traced\""), "{reason}");

        let (line, reason) = line_of(&with_line(7, "sky130_fd_sc_hd__dfxtp_1,D,rise,50.0000,5O.0000,80.1000,120.0000,visited"));
        assert_eq!(line, 7);
        assert!(reason.starts_with("data_slew_ps"), "{reason}");

        let (line, _) = line_of(&with_line(2, "sky130_fd_sc_hd__dfxtp_1,D,rise,50.0000,50.0000,NaN,120.0000,visited"));
        assert_eq!(line, 2);

        let (line, _) = line_of(&with_line(1, "cell,pin,edge"));
        assert_eq!(line, 1);
        assert!(format!("{:#}", read_csv(&with_line(3, "")).unwrap_err()).starts_with("line 3: has 1 fields"));
    }
}
