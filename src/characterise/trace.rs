//! Contour decks and their results. A contour deck first runs the setup and hold searches
//! of its edge, which fix the criterion, and then traces the contour in the same ngspice
//! run: the setup end, h stepped halfway to the hold each time with s bisected until the
//! slope passes -1, then s stepped up with h bisected until h meets the hold.

use super::constraint;
use super::ramp::Edge;
use super::search::{SearchLimits, TraceLimits};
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
    related_pin: &str,
    latch: bool,
    edge: Edge,
    clock_slew: f64,
    data_slew: f64,
    limits: &SearchLimits,
    trace: &TraceLimits,
) -> Result<Traced> {
    let point = if latch {
        match super::latch::read_edge(records, edge, clock_slew, data_slew, limits)? {
            Ok(point) => point,
            Err(failure) => bail!("{cell} D {}: the searches before the contour failed: {failure}", edge.name()),
        }
    } else {
        match constraint::read_edge(records, edge, clock_slew, data_slew, limits)? {
            Ok(point) => point,
            Err(failure) => bail!("{cell} D {}: the searches before the contour failed: {failure:?}", edge.name()),
        }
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
        related_pin: related_pin.into(),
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
    use crate::spice::{self, num};
    use super::super::search::contour_fragment;

    /// A stand-in cell for the tracer's own logic: clock-to-Q is tcq0 + c0 (a/(s - s0) +
    /// b/(h - h0)), so the contour at pushout c is a/(s - s0) + b/(h - h0) = c/c0, and no
    /// circuit is simulated beyond a resistor.
    struct Analytic {
        a: f64,
        b: f64,
        s0: f64,
        h0: f64,
        c0: f64,
        c: f64,
    }

    impl Analytic {
        fn k(&self) -> f64 {
            self.c / self.c0
        }
        fn setup_at(&self, h: f64) -> f64 {
            self.s0 + self.a / (self.k() - self.b / (h - self.h0))
        }
        fn hold_at(&self, s: f64) -> f64 {
            self.h0 + self.b / (self.k() - self.a / (s - self.s0))
        }
    }

    fn trace(model: &Analytic, max_points: usize) -> Vec<Record> {
        let measure = format!(
            "let out = 2\nlet dly = -1\nif (cs gt {s0}) and (ch gt {h0})\n  let out = 1\n  let dly = tcq0 + {c0}*({a}/(cs - {s0}) + {b}/(ch - {h0}))\nend",
            s0 = num(model.s0),
            h0 = num(model.h0),
            c0 = num(model.c0),
            a = num(model.a),
            b = num(model.b)
        );
        let trace = TraceLimits { max_points, ..TraceLimits::default() };
        let fragment = contour_fragment(Edge::Rise, &measure, constraint::FLOP_PASS, constraint::FLOP_SIGNED, 150e-12, &trace, &SearchLimits::default(), 1e-9, 4e-9).unwrap();
        let setup = model.s0 + model.a / model.k();
        let hold = model.h0 + model.b / model.k();
        let state: String = ["n", "hold", "cok", "npts", "branch", "step", "last", "vary", "fixed", "pred", "w", "tries", "j", "m", "sa", "ha", "sb", "hb", "send", "ds", "dh", "dsp", "dhp", "turn", "cs", "ch", "k", "ends", "st", "pass", "lo", "klo", "khi", "busy", "wlo", "whi", "width", "pok", "grown", "dead", "flo", "fhi", "vlo", "vhi", "fv", "fval", "wb", "sx", "bis", "lastp", "ip", "want", "clo", "chi"]
            .iter()
            .map(|v| format!("let {v} = 0\n"))
            .collect();
        let deck = format!(
            "* tracer logic on an analytic contour\nv1 a 0 1\nr1 a 0 1k\n.param s=0 h=0\n.control\n{state}let tm = {}\nlet bests = {}\nlet hi = {}\nlet ok = 1\nlet hok = 1\nlet tcq0 = 2e-10\nlet limit = {}\nlet clo = tm\nlet chi = bests + {}\n{fragment}echo \"eptick done\"\n.endc\n.end\n",
            num(model.s0 + 0.01e-12),
            num(setup),
            num(hold),
            num(2e-10 + model.c),
            num(SearchLimits::default().resolution)
        );
        spice::run_stand_in(&deck, "tracer")
    }

    fn points(records: &[Record]) -> Vec<(f64, f64, u32, u32)> {
        records
            .iter()
            .filter(|r| r.kind == "cpoint")
            .map(|r| (r.value("s").unwrap(), r.value("h").unwrap(), r.value("branch").unwrap() as u32, r.value("widened").unwrap() as u32))
            .collect()
    }

    #[test]
    fn branches_switch_where_the_slope_passes_minus_one_in_both_orders() {
        for (a, b) in [(5e-12, 20e-12), (20e-12, 5e-12)] {
            let model = Analytic { a, b, s0: 20e-12, h0: -40e-12, c0: 1e-12, c: 10e-12 };
            let records = trace(&model, 12);
            let summary = records.iter().find(|r| r.kind == "contour").unwrap();
            assert!(summary.flag("ok").unwrap(), "a {a:e}, b {b:e}");
            let found = points(&records);
            assert!(found.len() >= 4 && found.len() <= 12, "{found:?}");
            // each point lies on the contour, at the passing end of its bisection
            for &(s, h, branch, _) in &found {
                let gap = if branch == 1 { s - model.setup_at(h) } else { h - model.hold_at(s) };
                assert!(gap >= -1e-15 && gap <= 0.26e-12, "point ({s:e}, {h:e}) on branch {branch}: {gap:e}");
            }
            // setup branch first, then hold branch, switching after a segment flatter than -1
            let first_hold = found.iter().position(|p| p.2 == 2).expect("the hold branch is reached");
            assert!(found[first_hold..].iter().all(|p| p.2 == 2));
            for pair in found[..first_hold.saturating_sub(1)].windows(2) {
                assert!((pair[1].1 - pair[0].1).abs() >= (pair[1].0 - pair[0].0).abs(), "{pair:?} before the switch");
            }
        }
    }

    #[test]
    fn the_trace_ends_where_hold_meets_its_asymptote() {
        let model = Analytic { a: 20e-12, b: 5e-12, s0: 20e-12, h0: -40e-12, c0: 1e-12, c: 10e-12 };
        let found = points(&trace(&model, 12));
        let last = found.last().unwrap();
        let hold = model.h0 + model.b / model.k();
        assert!(last.2 == 2 && last.1 - hold <= 2e-12 + 0.26e-12, "{found:?}");
        assert!(last.0 < found[0].0 + 450e-12, "ended before the cap: {found:?}");
    }

    #[test]
    fn an_unpredictable_knee_falls_back_to_the_wide_bracket() {
        let model = Analytic { a: 0.3e-12, b: 0.3e-12, s0: 20e-12, h0: -40e-12, c0: 1e-12, c: 10e-12 };
        let found = points(&trace(&model, 12));
        assert!(found.iter().any(|p| p.3 == 1), "{found:?}");
    }

    #[test]
    fn the_tracer_stops_at_its_point_limit_with_the_hold_end() {
        let model = Analytic { a: 5e-12, b: 20e-12, s0: 20e-12, h0: -40e-12, c0: 1e-12, c: 10e-12 };
        let records = trace(&model, 5);
        let found = points(&records);
        assert_eq!(found.len(), 5, "{found:?}");
        let summary = records.iter().find(|r| r.kind == "contour").unwrap();
        assert!(summary.flag("ok").unwrap());
        assert_eq!(summary.value("points").unwrap() as usize, 5);
        // the last point is the hold end, three spans past the setup end
        assert!((found[4].0 - (found[0].0 + 450e-12)).abs() < 1e-15, "{found:?}");
    }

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
