//! Refinement of a two-axis grid, for the constraint tables. A round measures the centre of
//! every grid cell and the midpoints of its edges, both geometric; a centre that bilinear interpolation
//! misses by more than its target calls for a split of the axis whose edge midpoints show
//! the miss. Each round halves, in each axis, the one interval whose centre misses by the
//! largest factor, and an axis stops at its cap.

use anyhow::{anyhow, Result};
use std::collections::{BTreeMap, BTreeSet};

/// The geometric midpoint of two slews. Setup and hold bend most at small slews, so halving
/// each interval in the logarithm puts the values where the bend is, as the kit's own
/// geometric delay indexes do; an arithmetic halving of 10 ps to 500 ps needs four rounds to
/// come below 50 ps.
pub fn midpoint(a: f64, b: f64) -> f64 {
    (a * b).sqrt()
}

/// Grid points, cell centres and edge midpoints of a grid.
pub fn refinement_points(xs: &[f64], ys: &[f64]) -> Vec<(f64, f64)> {
    let mut points = BTreeSet::new();
    let mut add = |x: f64, y: f64| {
        points.insert((x.to_bits(), y.to_bits()));
    };
    for &x in xs {
        for &y in ys {
            add(x, y);
        }
    }
    for i in 0..xs.len().saturating_sub(1) {
        let xm = midpoint(xs[i], xs[i + 1]);
        for &y in ys {
            add(xm, y);
        }
        for j in 0..ys.len().saturating_sub(1) {
            add(xm, midpoint(ys[j], ys[j + 1]));
        }
    }
    for j in 0..ys.len().saturating_sub(1) {
        let ym = midpoint(ys[j], ys[j + 1]);
        for &x in xs {
            add(x, ym);
        }
    }
    let mut out: Vec<(f64, f64)> = points.into_iter().map(|(x, y)| (f64::from_bits(x), f64::from_bits(y))).collect();
    out.sort_by(|a, b| a.partial_cmp(b).unwrap());
    out
}

/// The worst centre of a round: which table, its error over the target, the error itself
/// and where it lies.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub table: usize,
    pub factor: f64,
    pub error: f64,
    pub measured: f64,
    pub at: (f64, f64),
}

/// One grid cell of a round: its bounds and, by table, interpolation at its centre less the
/// value measured there.
#[derive(Debug, Clone, PartialEq)]
pub struct Centre {
    pub x: (f64, f64),
    pub y: (f64, f64),
    pub errors: Vec<f64>,
}

impl Centre {
    /// Whether the cell holds a point, its edges included to a part in 10^4 of the value, so
    /// that a point written to five digits on a grid line belongs to the cells either side.
    pub fn holds(&self, x: f64, y: f64) -> bool {
        let within = |v: f64, (a, b): (f64, f64)| v >= a * (1.0 - 1e-4) && v <= b * (1.0 + 1e-4);
        within(x, self.x) && within(y, self.y)
    }
}

/// The intervals of each axis that a missing centre asks to halve, each with the largest
/// factor by which such a centre misses its target, and every cell's centre errors.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Splits {
    pub x: BTreeMap<usize, f64>,
    pub y: BTreeMap<usize, f64>,
    pub worst: Option<Worst>,
    pub centres: Vec<Centre>,
}

impl Splits {
    pub fn is_empty(&self) -> bool {
        self.x.is_empty() && self.y.is_empty()
    }
}

/// For each grid cell whose centre misses (`factor` over 1 in any table), split the axis
/// whose edge midpoints miss; where neither edge misses on its own, the axis with the larger
/// edge error. `value` gives every table at a measured point; `factor` the error of a
/// prediction over its target, by table.
pub fn plan_splits(
    xs: &[f64],
    ys: &[f64],
    tables: usize,
    value: impl Fn(f64, f64) -> Option<Vec<f64>>,
    factor: impl Fn(usize, f64, f64) -> f64,
) -> Result<Splits> {
    let at = |x: f64, y: f64| -> Result<Vec<f64>> {
        let values = value(x, y).ok_or_else(|| anyhow!("point ({x:e}, {y:e}) was not measured"))?;
        if values.len() != tables {
            return Err(anyhow!("point ({x:e}, {y:e}) has {} values of {tables}", values.len()));
        }
        Ok(values)
    };
    let mut splits = Splits::default();
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let (x0, x1, y0, y1) = (xs[i], xs[i + 1], ys[j], ys[j + 1]);
            let (xm, ym) = (midpoint(x0, x1), midpoint(y0, y1));
            let corners = [at(x0, y0)?, at(x1, y0)?, at(x0, y1)?, at(x1, y1)?];
            let centre = at(xm, ym)?;
            let edges = [at(xm, y0)?, at(xm, y1)?, at(x0, ym)?, at(x1, ym)?];
            let mut centre_factor = 0.0f64;
            let mut errors = Vec::with_capacity(tables);
            let mut x_edge = 0.0f64;
            let mut y_edge = 0.0f64;
            // the midpoints are geometric, so the interpolation weights are not one half
            let (u, v) = ((xm - x0) / (x1 - x0), (ym - y0) / (y1 - y0));
            for t in 0..tables {
                let c = |k: usize| corners[k][t];
                let predicted = (1.0 - u) * (1.0 - v) * c(0) + u * (1.0 - v) * c(1) + (1.0 - u) * v * c(2) + u * v * c(3);
                let over = factor(t, predicted, centre[t]);
                errors.push(predicted - centre[t]);
                centre_factor = centre_factor.max(over);
                if splits.worst.as_ref().map_or(true, |w| over > w.factor) {
                    splits.worst = Some(Worst { table: t, factor: over, error: predicted - centre[t], measured: centre[t], at: (xm, ym) });
                }
                x_edge = x_edge.max(factor(t, (1.0 - u) * c(0) + u * c(1), edges[0][t])).max(factor(t, (1.0 - u) * c(2) + u * c(3), edges[1][t]));
                y_edge = y_edge.max(factor(t, (1.0 - v) * c(0) + v * c(2), edges[2][t])).max(factor(t, (1.0 - v) * c(1) + v * c(3), edges[3][t]));
            }
            splits.centres.push(Centre { x: (x0, x1), y: (y0, y1), errors });
            if centre_factor <= 1.0 {
                continue;
            }
            let (x_misses, y_misses) = (x_edge > 1.0, y_edge > 1.0);
            if x_misses || (!y_misses && x_edge >= y_edge) {
                let need = splits.x.entry(i).or_insert(0.0);
                *need = need.max(centre_factor);
            }
            if y_misses || (!x_misses && y_edge > x_edge) {
                let need = splits.y.entry(j).or_insert(0.0);
                *need = need.max(centre_factor);
            }
        }
    }
    Ok(splits)
}

/// The interval of one axis to halve this round: the one whose centre misses by the largest
/// factor, the lower one of equals; none where the axis is at its cap.
pub fn pick(length: usize, wanted: &BTreeMap<usize, f64>, cap: usize) -> Option<usize> {
    if length >= cap {
        return None;
    }
    wanted.iter().fold(None, |best: Option<(usize, f64)>, (&i, &need)| match best {
        Some((_, b)) if b >= need => best,
        _ => Some((i, need)),
    })
    .map(|(i, _)| i)
}

pub fn split_axis(values: &[f64], interval: Option<usize>) -> Vec<f64> {
    let mut out = values.to_vec();
    if let Some(i) = interval {
        if i + 1 < values.len() {
            out.insert(i + 1, midpoint(values[i], values[i + 1]));
        }
    }
    out
}

/// The axes after a round's splits, or None where a centre still misses and every axis it
/// needs is at its cap.
pub fn next_axes(xs: &[f64], ys: &[f64], splits: &Splits, cap: usize) -> Option<(Vec<f64>, Vec<f64>)> {
    let (xi, yi) = (pick(xs.len(), &splits.x, cap), pick(ys.len(), &splits.y, cap));
    if xi.is_none() && yi.is_none() {
        return None;
    }
    Some((split_axis(xs, xi), split_axis(ys, yi)))
}

/// Seeded test points inside the final grid, off its values and away from the middle of
/// each interval, where the refinement points lie. The first lies in the last interval of
/// the first axis and the second in the last interval of the second.
pub fn test_points(xs: &[f64], ys: &[f64], seed: u64, count: usize) -> Vec<(f64, f64)> {
    let mut random = super::nldm::Seeded::new(seed);
    let mut share = || loop {
        let u = 0.1 + 0.8 * random.unit();
        if (u - 0.5).abs() > 0.05 {
            return u;
        }
    };
    // a single value has no interval to draw in, and nothing is interpolated along it
    if xs.len() < 2 || ys.len() < 2 {
        return Vec::new();
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut points = Vec::new();
    for k in 0..count {
        let mut i = ((share() - 0.1) / 0.8 * nx as f64) as usize;
        let mut j = ((share() - 0.1) / 0.8 * ny as f64) as usize;
        if k == 0 {
            i = nx - 1;
        }
        if k == 1 {
            j = ny - 1;
        }
        let (i, j) = (i.min(nx - 1), j.min(ny - 1));
        let (u, v) = (share(), share());
        points.push((xs[i] + u * (xs[i + 1] - xs[i]), ys[j] + v * (ys[j + 1] - ys[j])));
    }
    points
}

#[cfg(test)]
mod tests {
    use super::*;

    const TARGET: f64 = 2.5e-12;

    fn factor(_: usize, predicted: f64, measured: f64) -> f64 {
        (predicted - measured).abs() / TARGET
    }

    fn plan(xs: &[f64], ys: &[f64], f: impl Fn(f64, f64) -> f64) -> Splits {
        plan_splits(xs, ys, 1, |x, y| Some(vec![f(x, y)]), factor).unwrap()
    }

    const AXIS: [f64; 3] = [10e-12, 500e-12, 1500e-12];

    #[test]
    fn a_miss_along_one_axis_splits_only_that_axis_in_each_order() {
        // curved in x only: the centre and the x edges miss, the y edges do not
        let bend = |x: f64, _y: f64| 0.2 * (x - 10e-12) * (x - 10e-12) / 1e-9;
        let splits = plan(&AXIS, &AXIS, bend);
        assert!(!splits.x.is_empty() && splits.y.is_empty(), "{splits:?}");
        let splits = plan(&AXIS, &AXIS, |x, y| bend(y, x));
        assert!(splits.x.is_empty() && !splits.y.is_empty(), "{splits:?}");
    }

    #[test]
    fn a_miss_just_past_the_target_splits_and_one_just_inside_does_not() {
        // a bump at the centre of the first cell only, of height h
        let centre = (midpoint(AXIS[0], AXIS[1]), midpoint(AXIS[0], AXIS[1]));
        let bump = |h: f64| move |x: f64, y: f64| if (x, y) == centre { h } else { 0.0 };
        assert!(!plan(&AXIS, &AXIS, bump(2.51e-12)).is_empty());
        assert!(plan(&AXIS, &AXIS, bump(2.49e-12)).is_empty());
    }

    #[test]
    fn the_worse_centre_gets_the_split_in_both_orders() {
        // bumps at the centres of both x intervals, of unequal size, and curvature along x
        let m0 = midpoint(AXIS[0], AXIS[1]);
        let m1 = midpoint(AXIS[1], AXIS[2]);
        for (a, b, expected) in [(4e-12, 9e-12, 1), (9e-12, 4e-12, 0)] {
            let f = move |x: f64, _y: f64| if x == m0 { a } else if x == m1 { b } else { 0.0 };
            let splits = plan(&AXIS, &AXIS, f);
            assert_eq!(pick(3, &splits.x, 9), Some(expected), "{splits:?}");
        }
        // equal needs: the lower interval
        let mut equal = BTreeMap::new();
        equal.insert(0, 2.0);
        equal.insert(1, 2.0);
        assert_eq!(pick(3, &equal, 9), Some(0));
    }

    #[test]
    fn an_axis_at_its_cap_takes_no_split_and_one_below_does() {
        let mut wanted = BTreeMap::new();
        wanted.insert(0, 3.0);
        assert_eq!(pick(9, &wanted, 9), None);
        assert_eq!(pick(8, &wanted, 9), Some(0));
        let splits = Splits { x: wanted.clone(), y: BTreeMap::new(), worst: None, centres: vec![] };
        let xs: Vec<f64> = (0..9).map(|k| k as f64).collect();
        assert!(next_axes(&xs, &AXIS, &splits, 9).is_none());
        assert_eq!(next_axes(&xs[..8], &AXIS, &splits, 9).unwrap().0.len(), 9);
    }

    #[test]
    fn each_cell_gives_its_centre_error_and_holds_its_edges() {
        // a bump of 3 ps at the first cell's centre only: that cell's error is -3 ps, the
        // other three cells' nothing
        let centre = (midpoint(AXIS[0], AXIS[1]), midpoint(AXIS[0], AXIS[1]));
        let splits = plan(&AXIS, &AXIS, move |x, y| if (x, y) == centre { 3e-12 } else { 0.0 });
        assert_eq!(splits.centres.len(), 4);
        assert_eq!(splits.centres[0].x, (AXIS[0], AXIS[1]));
        assert_eq!(splits.centres[0].y, (AXIS[0], AXIS[1]));
        assert!((splits.centres[0].errors[0] + 3e-12).abs() < 1e-18);
        assert!(splits.centres[1..].iter().all(|c| c.errors[0] == 0.0));
        // a point on the line between two cells, written a part in 10^5 off it, lies in both;
        // one a part in 10^3 past an edge lies only in its own cell
        let on_line = AXIS[1] * (1.0 - 1e-5);
        assert_eq!(splits.centres.iter().filter(|c| c.holds(on_line, 100e-12)).count(), 2);
        let past = AXIS[1] * (1.0 + 1e-3);
        assert_eq!(splits.centres.iter().filter(|c| c.holds(past, 100e-12)).count(), 1);
        assert!(!splits.centres.iter().any(|c| c.holds(AXIS[2] * 1.001, 100e-12)));
    }

    #[test]
    fn an_unmeasured_point_fails() {
        assert!(plan_splits(&AXIS, &AXIS, 1, |x, _| (x != AXIS[2]).then(|| vec![0.0]), factor).is_err());
        assert!(plan_splits(&AXIS, &AXIS, 2, |_, _| Some(vec![0.0]), factor).is_err());
    }

    #[test]
    fn split_axis_halves_one_interval() {
        assert_eq!(split_axis(&[1.0, 2.0, 8.0], Some(1)), vec![1.0, 2.0, 4.0, 8.0]);
        assert_eq!(split_axis(&[1.0, 2.0, 8.0], None), vec![1.0, 2.0, 8.0]);
    }

    #[test]
    fn refinement_points_of_a_grid() {
        let points = refinement_points(&[1.0, 4.0], &[1.0, 9.0, 16.0]);
        assert_eq!(points.len(), 3 * 5);
        assert!(points.contains(&(2.0, 12.0)) && points.contains(&(4.0, 3.0)) && points.contains(&(2.0, 16.0)));
    }

    #[test]
    fn test_points_lie_inside_the_grid_off_every_refinement_point_and_in_both_last_intervals() {
        let xs = [10e-12, 255e-12, 500e-12, 1500e-12];
        let ys = AXIS;
        let points = test_points(&xs, &ys, 130, 4);
        assert_eq!(points.len(), 4);
        let refinement = refinement_points(&xs, &ys);
        for &(x, y) in &points {
            assert!(x > xs[0] && x < xs[3] && y > ys[0] && y < ys[2]);
            assert!(!xs.contains(&x) && !ys.contains(&y));
            assert!(refinement.iter().all(|p| (p.0 - x).abs() > 1e-15 && (p.1 - y).abs() > 1e-15));
        }
        assert!(points[0].0 > xs[2]);
        assert!(points[1].1 > ys[1]);
        assert_eq!(points, test_points(&xs, &ys, 130, 4));
        assert!(test_points(&xs[..1], &ys, 130, 4).is_empty());
        assert_ne!(points, test_points(&xs, &ys, 131, 4));
    }

    #[test]
    fn bilinear_data_needs_no_split_on_geometric_midpoints() {
        // a bilinear surface whose four corners all differ is predicted exactly at every
        // centre and edge midpoint, though none of them lies halfway
        let f = |x: f64, y: f64| 40e-12 + 0.3 * x - 0.2 * y + 0.5 * x * y / 1e-9;
        let splits = plan(&AXIS, &AXIS, f);
        assert!(splits.is_empty(), "{splits:?}");
        assert!(splits.worst.unwrap().factor < 1e-3);
    }
}
