//! Contour decks and their results. A contour deck first runs the setup and hold searches
//! of its edge, which fix the criterion, and then traces the contour in the same ngspice
//! run: the setup end, h stepped down with s bisected until the slope passes -1, s stepped
//! up with h bisected, and the hold end.

use crate::characterise::constraint::{self, SearchLimits, TraceLimits};
use crate::characterise::ramp::Edge;
use crate::model::{ConstraintPoint, Contour};
use crate::spice::Record;
use anyhow::{anyhow, bail, Result};

/// A traced contour with the searches that fixed its criterion.
#[derive(Debug, Clone)]
pub struct Traced {
    pub contour: Contour,
    pub point: ConstraintPoint,
    pub transients: usize,
    /// visited points moved to keep the contour monotone, and the largest move
    pub adjusted: (usize, f64),
}

/// Along a contour setup must not fall and hold must not rise. Bisection to 0.25 ps and
/// real dips of a few picoseconds near the knee break that, so setup takes its running
/// maximum from the setup end and hold its running maximum from the hold end. Both moves
/// ask more of the data than was measured, never less. Returns the points moved and the
/// largest move.
pub fn make_monotone(points: &mut [(f64, f64)]) -> (usize, f64) {
    let mut moved = vec![0.0f64; points.len()];
    for k in 1..points.len() {
        if points[k].0 < points[k - 1].0 {
            moved[k] = moved[k].max(points[k - 1].0 - points[k].0);
            points[k].0 = points[k - 1].0;
        }
    }
    for k in (0..points.len().saturating_sub(1)).rev() {
        if points[k].1 < points[k + 1].1 {
            moved[k] = moved[k].max(points[k + 1].1 - points[k].1);
            points[k].1 = points[k + 1].1;
        }
    }
    (moved.iter().filter(|m| **m > 0.0).count(), moved.iter().copied().fold(0.0, f64::max))
}

/// Read one edge's contour from a contour deck's lines.
#[allow(clippy::too_many_arguments)]
pub fn read(
    records: &[Record],
    cell: &str,
    edge: Edge,
    clock_slew: f64,
    data_slew: f64,
    limits: &SearchLimits,
    trace: &TraceLimits,
) -> Result<Traced> {
    let point = match constraint::read_edge(records, edge, clock_slew, data_slew, limits)? {
        Ok(point) => point,
        Err(failure) => bail!("{cell} D {}: the searches before the contour failed: {failure:?}", edge.name()),
    };
    let mine: Vec<&Record> = records.iter().filter(|r| r.fields.get("edge").map(String::as_str) == Some(edge.name())).collect();
    let summary = mine.iter().find(|r| r.kind == "contour").ok_or_else(|| anyhow!("{cell} D {}: no contour line", edge.name()))?;
    if !summary.flag("ok")? {
        let reached = mine.iter().filter(|r| r.kind == "cpoint").count();
        bail!("{cell} D {}: a contour search failed after {reached} points", edge.name());
    }
    let mut points = Vec::new();
    for record in mine.iter().filter(|r| r.kind == "cpoint") {
        if !record.flag("ok")? {
            bail!("{cell} D {}: contour point {} failed", edge.name(), record.text("n")?);
        }
        points.push((record.value("s")?, record.value("h")?));
    }
    if points.len() > trace.max_points {
        bail!("{cell} D {}: {} contour points, more than {}", edge.name(), points.len(), trace.max_points);
    }
    if points.len() < 2 {
        bail!("{cell} D {}: only {} contour points", edge.name(), points.len());
    }
    let adjusted = make_monotone(&mut points);
    let tcq0 = summary.value("tcq0")?;
    let transients = mine.iter().filter(|r| r.kind == "ctr").count();
    let contour = Contour {
        cell: cell.to_string(),
        related_pin: "CLK".into(),
        pin: "D".into(),
        edge: edge.name().into(),
        clock_slew,
        data_slew,
        tcq0,
        criterion: summary.value("limit")? - tcq0,
        points,
    };
    Ok(Traced { contour, point, transients, adjusted })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn monotone_fix_only_asks_more() {
        // a setup dip at the third point, and a hold there below the fourth's
        let mut points = vec![(38.8, 125.0), (39.0, 99.0), (35.6, 20.0), (62.0, 21.0), (76.0, -13.0)];
        let (moved, largest) = make_monotone(&mut points);
        assert_eq!(points, vec![(38.8, 125.0), (39.0, 99.0), (39.0, 21.0), (62.0, 21.0), (76.0, -13.0)]);
        assert_eq!(moved, 1);
        assert!((largest - 3.4).abs() < 1e-9);
        let mut clean = vec![(1.0, 5.0), (2.0, 3.0)];
        assert_eq!(make_monotone(&mut clean), (0, 0.0));
    }
}
