//! The resolution time constant of a flip-flop. Just past the capture boundary tm, clock-to-Q
//! follows the small-signal law of the sequencing notes, tcq = a - τs ln(s - tm), and a few
//! picoseconds further out it flattens towards tcq0. One deck finds tm for each D edge far
//! more finely than the setup search does, runs clock-to-Q at five D times between 0.005 ps and
//! 0.1 ps past it, and τs and a come from a least-squares fit to those runs.

use super::constraint::{self, layout};
use super::ramp::Edge;
use super::search::{self, search_verdict, Bisection, SearchLimits, Verdict};
use super::Setting;
use crate::model::{ConstraintPoint, Resolution, ResolutionFit};
use crate::netlist::Subckt;
use crate::spice::{self, num, Deck, Outcome, Record, Runner};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// Distances of the runs past the boundary. On dfxtp_1 at (10 ps, 10 ps) the log slope of
/// clock-to-Q stays within 2 % from 0.002 ps to 1 ps past the boundary for D rising. For D
/// falling it stays within 3 % out to 0.1 ps and then falls, to 36 ps between 0.5 ps and 1 ps.
pub const DISTANCES: [f64; 5] = [5e-15, 10e-15, 20e-15, 50e-15, 100e-15];

/// Resolution of the boundary search. The nearest run then lies within 0.4 % of its
/// distance, which moves its clock-to-Q by less than 0.2 ps.
pub const RESOLUTION: f64 = 2e-17;

/// The first bracket and the widest, as offsets from the boundary of the setup search (its
/// passing end, which lies at most 0.25 ps past the boundary on the same bench). Offsets
/// under 1 ps keep 1e-18 s in the six digits the deck prints, well below the resolution.
pub const BRACKET: [f64; 2] = [-0.28e-12, 0.02e-12];
pub const WIDE: [f64; 2] = [-0.95e-12, 0.95e-12];

/// The farthest a run may lie from the fitted law.
pub const RESIDUAL_BOUND: f64 = 1e-12;

/// Every run must be pushed out past tcq0 by at least this many time constants, so that it
/// lies where the small-signal law holds.
pub const LEAST_PUSHOUT: f64 = 2.0;

pub fn limits() -> SearchLimits {
    SearchLimits { resolution: RESOLUTION, ..SearchLimits::default() }
}

/// One D edge to measure: the setup search's boundary and tcq0 at the same slew pair.
#[derive(Debug, Clone, PartialEq)]
pub struct Target {
    pub edge: Edge,
    pub tm: f64,
    pub tcq0: f64,
}

impl Target {
    /// The boundary as the deck writes it, which every offset is added to.
    pub fn base(&self) -> Result<f64> {
        Ok(num(self.tm).parse()?)
    }
}

pub fn deck(setting: &Setting, subckt: &Subckt, clock_slew: f64, data_slew: f64, targets: &[Target]) -> Result<Deck> {
    let conditions = &setting.conditions;
    let layout = layout(conditions, clock_slew, data_slew)?;
    if targets.is_empty() {
        bail!("a resolution deck needs a D edge");
    }
    let limits = limits();
    let mut body = String::new();
    for target in targets {
        let (v0, v1, measure) = constraint::measure(conditions, &layout, target.edge)?;
        let base = num(target.tm);
        let apply = format!("alterparam s = '{base}+($&st)'");
        let capture = Bisection {
            what: "capture boundary",
            kind: "mtm",
            edge: target.edge.name(),
            var: "at",
            measure: &measure,
            after: "",
            pass: "out eq 1",
            fields: "dly=$&dly",
            result: "ok",
            guard: "1",
            predicted: None,
            wide: WIDE,
            t_step: layout.t_step,
            t_stop: layout.t_stop,
            signed: None,
        };
        let brackets = [num(BRACKET[0]), num(BRACKET[1]), num(WIDE[0]), num(WIDE[1])];
        let distances: Vec<String> = DISTANCES.iter().enumerate().map(|(k, d)| format!("let const.gs[{k}] = {}", num(*d))).collect();

        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("edge".into(), target.edge.name().into());
        params.insert("edge_name".into(), format!("D {}", if target.edge == Edge::Rise { "rising" } else { "falling" }));
        params.insert("capture_search".into(), search::bisection_text(&capture, &apply, &brackets, &limits)?);
        params.insert("distances".into(), distances.join("\n"));
        params.insert("count".into(), DISTANCES.len().to_string());
        params.insert("measure".into(), measure.clone());
        params.insert("base".into(), base);
        for (key, value) in [
            ("resolution", RESOLUTION),
            ("data_ramp", layout.data_ramp[if target.edge == Edge::Rise { 0 } else { 1 }]),
            ("v0", v0),
            ("v1", v1),
            ("h_far", layout.h_far),
            ("t_step", layout.t_step),
            ("t_stop", layout.t_stop),
        ] {
            params.insert(key.into(), num(value));
        }
        body.push_str(&spice::render(spice::template("flop_resolution")?, &params)?);
    }
    let title = format!("{} resolution time constant, clock slew {}, data slew {}", subckt.name, num(clock_slew), num(data_slew));
    let text = constraint::bench(setting, subckt, &layout, &title, body)?;
    Ok(Deck { name: format!("{} resolution {:.0}p/{:.0}p", subckt.name, clock_slew * 1e12, data_slew * 1e12), text })
}

/// The law fitted to (s - tm, tcq) points.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LogLaw {
    pub tau: f64,
    /// clock-to-Q at s = tm + 1 ps
    pub a: f64,
    pub worst_residual: f64,
}

impl LogLaw {
    pub fn at(&self, distance: f64) -> f64 {
        self.a - self.tau * (distance / 1e-12).ln()
    }
}

/// Least-squares fit of tcq = a - tau ln(d / 1 ps) to (d, tcq) points. It needs three points
/// at two distances at least, every distance above zero, and a curve that falls with d.
pub fn fit(points: &[(f64, f64)]) -> Result<LogLaw> {
    if points.len() < 3 {
        bail!("{} runs, the fit needs 3", points.len());
    }
    for &(d, tcq) in points {
        if !(d > 0.0) || !d.is_finite() || !tcq.is_finite() {
            bail!("a run at {d:e} past the boundary with clock-to-Q {tcq:e} is no point of the law");
        }
    }
    let xy: Vec<(f64, f64)> = points.iter().map(|&(d, tcq)| ((d / 1e-12).ln(), tcq)).collect();
    let n = xy.len() as f64;
    let mean_x = xy.iter().map(|p| p.0).sum::<f64>() / n;
    let mean_y = xy.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = xy.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let sxy: f64 = xy.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    if !(sxx > 0.0) {
        bail!("the runs all lie at one distance from the boundary");
    }
    let tau = -sxy / sxx;
    if !(tau > 0.0) {
        bail!("clock-to-Q does not fall with the distance from the boundary (slope {:.3} ps)", -tau * 1e12);
    }
    let a = mean_y + tau * mean_x;
    let worst_residual = xy.iter().map(|&(x, y)| (y - (a - tau * x)).abs()).fold(0.0, f64::max);
    Ok(LogLaw { tau, a, worst_residual })
}

/// Why a fitted law is no measurement of τs, if it is not.
pub fn judge(law: &LogLaw, points: &[(f64, f64)], tcq0: f64) -> Option<String> {
    if law.worst_residual > RESIDUAL_BOUND {
        return Some(format!(
            "a run lies {:.3} ps from the fitted law (τs {:.3} ps), more than {:.1} ps",
            law.worst_residual * 1e12,
            law.tau * 1e12,
            RESIDUAL_BOUND * 1e12
        ));
    }
    let Some(least) = points.iter().copied().fold(None, |least: Option<(f64, f64)>, point| match least {
        Some(l) if l.1 <= point.1 => Some(l),
        _ => Some(point),
    }) else {
        return Some("no run to fit".into());
    };
    if least.1 - tcq0 < LEAST_PUSHOUT * law.tau {
        return Some(format!(
            "the run {:.4} ps past the boundary is pushed out {:.2} ps past tcq0, less than {LEAST_PUSHOUT} τs ({:.2} ps)",
            least.0 * 1e12,
            (least.1 - tcq0) * 1e12,
            LEAST_PUSHOUT * law.tau * 1e12
        ));
    }
    None
}

/// One D edge from the deck's lines. A deck that echoes what it cannot have run is an
/// error; a boundary search that does not close, a run that does not capture and a law
/// that misses its runs are a failed measurement, kept with its reason.
pub fn read(records: &[Record], target: &Target, clock_slew: f64, data_slew: f64) -> Result<Resolution> {
    let edge = target.edge.name();
    let mine: Vec<&Record> = records.iter().filter(|r| r.fields.get("edge").map(String::as_str) == Some(edge)).collect();
    let of = |kind: &str| -> Vec<&Record> { mine.iter().copied().filter(|r| r.kind == kind).collect() };
    let (steps, results, runs) = (of("mtm"), of("mtmresult"), of("mpoint"));
    let result = match results.as_slice() {
        [one] => *one,
        [] => bail!("D {edge}: the resolution deck echoed no boundary search result"),
        _ => bail!("D {edge}: the resolution deck echoed {} boundary search results", results.len()),
    };
    let failed = |reason: String| Resolution { edge: edge.into(), clock_slew, data_slew, measured: Err(reason) };
    let limits = limits();
    let hi = match search_verdict(&steps, result, "at", |r| Ok(r.outcome()? == Outcome::Captured), |_| Ok(false), &limits)? {
        Verdict::Found(hi) => hi,
        verdict => {
            if !runs.is_empty() {
                bail!("D {edge}: the deck ran {} points past a boundary it did not find", runs.len());
            }
            let why = if verdict == Verdict::EndsAgree { "its bracket ends agree" } else { "it ran out of steps" };
            return Ok(failed(format!("the boundary search did not close: {why}")));
        }
    };
    let lo = result.value("lo")?;
    if runs.len() != DISTANCES.len() {
        bail!("D {edge}: the deck echoed {} points past the boundary, not {}", runs.len(), DISTANCES.len());
    }

    // the distances from what the deck ran, each offset printed to six digits
    let mut points = Vec::new();
    let mut missed = Vec::new();
    for (run, wanted) in runs.iter().zip(DISTANCES) {
        let at = run.value("at")?;
        let distance = at - hi;
        if (distance - wanted).abs() > 1e-5 * (at.abs() + hi.abs()) + 1e-20 {
            bail!("D {edge}: a point lies {distance:e} past the boundary, where {wanted:e} was asked for");
        }
        match run.outcome()? {
            Outcome::Captured => points.push((distance, run.value("dly")?)),
            other => missed.push(format!("the run {:.4} ps past the boundary ended {}", distance * 1e12, other.name())),
        }
    }
    if !missed.is_empty() {
        return Ok(failed(missed.join(", ")));
    }
    let law = match fit(&points) {
        Ok(law) => law,
        Err(error) => return Ok(failed(format!("{error:#}"))),
    };
    if let Some(reason) = judge(&law, &points, target.tcq0) {
        return Ok(failed(reason));
    }
    let transients = mine.iter().filter(|r| r.is_transient()).count();
    Ok(Resolution {
        edge: edge.into(),
        clock_slew,
        data_slew,
        measured: Ok(ResolutionFit {
            tm: target.base()? + hi,
            tm_width: hi - lo,
            tau: law.tau,
            a: law.a,
            points,
            worst_residual: law.worst_residual,
            tcq0: target.tcq0,
            transients,
        }),
    })
}

/// The slew pair of the least clock slew, and of it the least data slew.
pub fn first_pair(points: &[ConstraintPoint]) -> Option<(f64, f64)> {
    points.iter().map(|p| (p.clock_slew, p.data_slew)).fold(None, |least: Option<(f64, f64)>, pair| match least {
        Some(l) if l <= pair => Some(l),
        _ => Some(pair),
    })
}

/// Both D edges of a characterised flip-flop at the first slew pair of its grid, with a line
/// for the report.
pub fn run(setting: &Setting, runner: &Runner, subckt: &Subckt, constraints: &[ConstraintPoint]) -> Result<(Vec<Resolution>, String)> {
    let (clock, data) = first_pair(constraints).ok_or_else(|| anyhow!("no constraint point to start the resolution deck from"))?;
    let mut targets = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let point = constraints
            .iter()
            .find(|p| p.edge == edge.name() && p.clock_slew == clock && p.data_slew == data && p.rule == "flop")
            .ok_or_else(|| anyhow!("no D {} setup search at ({clock:e}, {data:e})", edge.name()))?;
        targets.push(Target { edge, tm: point.tm, tcq0: point.tcq0 });
    }
    let deck = deck(setting, subckt, clock, data, &targets)?;
    let output = runner.run(std::slice::from_ref(&deck)).pop().ok_or_else(|| anyhow!("the resolution deck gave no output"))??;
    let resolutions = targets.iter().map(|t| read(&output.records, t, clock, data)).collect::<Result<Vec<_>>>()?;
    let parts: Vec<String> = resolutions
        .iter()
        .map(|r| match &r.measured {
            Ok(fit) => format!(
                "D {} τs {:.2} ps (tm {:.5} ps, {} runs from {:.3} ps to {:.3} ps past it, worst residual {:.3} ps, {} transients)",
                r.edge,
                fit.tau * 1e12,
                fit.tm * 1e12,
                fit.points.len(),
                DISTANCES[0] * 1e12,
                DISTANCES[DISTANCES.len() - 1] * 1e12,
                fit.worst_residual * 1e12,
                fit.transients
            ),
            Err(reason) => format!("D {} FAILED: {reason}", r.edge),
        })
        .collect();
    Ok((resolutions, format!("resolution time constant at ({:.0} ps, {:.0} ps): {}", clock * 1e12, data * 1e12, parts.join("; "))))
}

/// A failed measurement, by key, as the misses file lists it.
pub fn misses(cell: &str, resolutions: &[Resolution]) -> Vec<(String, String)> {
    resolutions
        .iter()
        .filter_map(|r| r.measured.as_ref().err().map(|reason| (format!("miss:metastability_tau:{cell}:{}", r.edge), reason.clone())))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// tcq of the law with τs 44 ps and a 240 ps, in seconds
    fn law(d: f64) -> f64 {
        240e-12 - 44e-12 * (d / 1e-12).ln()
    }

    fn exact() -> Vec<(f64, f64)> {
        DISTANCES.iter().map(|&d| (d, law(d))).collect()
    }

    #[test]
    fn the_fit_recovers_a_noise_free_law() {
        let fitted = fit(&exact()).unwrap();
        assert!((fitted.tau - 44e-12).abs() < 1e-18, "{:e}", fitted.tau);
        assert!((fitted.a - 240e-12).abs() < 1e-17, "{:e}", fitted.a);
        assert!(fitted.worst_residual < 1e-17);
        assert!((fitted.at(0.02e-12) - law(0.02e-12)).abs() < 1e-17);
        // the order of the points does not matter
        let mut reversed = exact();
        reversed.reverse();
        assert!((fit(&reversed).unwrap().tau - 44e-12).abs() < 1e-18);
    }

    #[test]
    fn the_fit_with_scatter_stays_near_the_law() {
        // seeded scatter of up to 0.3 ps on every run, 200 draws
        let mut random = crate::characterise::nldm::Seeded::new(11);
        let mut worst: f64 = 0.0;
        for _ in 0..200 {
            let noisy: Vec<(f64, f64)> = exact().into_iter().map(|(d, tcq)| (d, tcq + 0.6e-12 * (random.unit() - 0.5))).collect();
            let fitted = fit(&noisy).unwrap();
            worst = worst.max((fitted.tau - 44e-12).abs());
            assert_eq!(judge(&fitted, &noisy, 180e-12), None, "{:e}", fitted.worst_residual);
        }
        // 0.3 ps over ln(20) of distance moves τs by far less than a picosecond
        assert!(worst < 0.3e-12, "{worst:e}");
        assert!(worst > 0.0);
    }

    #[test]
    fn a_fit_without_a_law_fails() {
        assert!(fit(&exact()[..2]).is_err());
        assert!(fit(&[(1e-14, 400e-12), (1e-14, 390e-12), (1e-14, 380e-12)]).is_err());
        // rising with the distance
        let rising: Vec<(f64, f64)> = exact().into_iter().map(|(d, tcq)| (d, 500e-12 - tcq)).collect();
        assert!(fit(&rising).unwrap_err().to_string().contains("does not fall"));
        let mut garbled = exact();
        garbled[2].0 = 0.0;
        assert!(fit(&garbled).is_err());
        garbled[2] = (-1e-14, 400e-12);
        assert!(fit(&garbled).is_err());
        garbled[2] = (2e-14, f64::NAN);
        assert!(fit(&garbled).is_err());
    }

    #[test]
    fn the_residual_bound_just_past_its_limit() {
        let tcq0 = 180e-12;
        // one run moved by e: every residual scales with e, so the e that puts the worst
        // at the bound is found by scaling
        let moved = |e: f64| -> (LogLaw, Vec<(f64, f64)>) {
            let mut points = exact();
            points[0].1 += e;
            (fit(&points).unwrap(), points)
        };
        let (probe, _) = moved(1e-12);
        let scale = 1e-12 / probe.worst_residual;
        let (within, points) = moved(0.999 * scale * 1e-12);
        assert!(judge(&within, &points, tcq0).is_none(), "{:e}", within.worst_residual);
        let (past, points) = moved(1.001 * scale * 1e-12);
        assert!(judge(&past, &points, tcq0).unwrap().contains("from the fitted law"));
    }

    #[test]
    fn the_pushout_bound_just_past_its_limit() {
        let fitted = fit(&exact()).unwrap();
        // the least clock-to-Q is the run 0.1 ps past the boundary
        let least = law(0.1e-12);
        let limit = LEAST_PUSHOUT * fitted.tau;
        assert!(judge(&fitted, &exact(), least - limit - 0.01e-12).is_none());
        let reason = judge(&fitted, &exact(), least - limit + 0.01e-12).unwrap();
        assert!(reason.contains("0.1000 ps past the boundary"), "{reason}");
        // the least run is found in either order
        let mut reversed = exact();
        reversed.reverse();
        assert!(judge(&fitted, &reversed, least - limit + 0.01e-12).unwrap().contains("0.1000 ps"));
        assert!(judge(&fitted, &[], 0.0).is_some());
    }

    fn record(kind: &str, fields: &[(&str, String)]) -> Record {
        Record { kind: kind.into(), fields: fields.iter().map(|(k, v)| (k.to_string(), v.clone())).collect() }
    }

    fn print(value: f64) -> String {
        format!("{value:.5E}")
    }

    const TM: f64 = 29.76e-12;
    /// the boundary, as an offset from TM
    const EDGE_AT: f64 = -0.1479e-12;

    fn target() -> Target {
        Target { edge: Edge::Rise, tm: TM, tcq0: 181e-12 }
    }

    /// The lines the deck echoes for D rising: the bisection's halvings from BRACKET to the
    /// boundary, its result, and the runs past it with the given outcomes.
    fn lines(outcomes: &[&str]) -> Vec<Record> {
        let (mut lo, mut hi) = (BRACKET[0], BRACKET[1]);
        let mut records = Vec::new();
        let mut k = 0;
        while hi - lo > RESOLUTION {
            let st: f64 = print((lo + hi) / 2.0).parse().unwrap();
            let pass = st >= EDGE_AT;
            let dly = if pass { law(st - EDGE_AT + 1e-18) } else { -1.0 };
            records.push(record(
                "mtm",
                &[("edge", "rise".into()), ("at", print(st)), ("end", "0".into()), ("pass", (pass as u8).to_string()), ("out", if pass { "1" } else { "2" }.into()), ("dly", print(dly))],
            ));
            if pass {
                hi = st;
            } else {
                lo = st;
            }
            k += 1;
        }
        records.push(record("mtmresult", &[("edge", "rise".into()), ("ok", "1".into()), ("lo", print(lo)), ("hi", print(hi)), ("steps", k.to_string())]));
        for (d, outcome) in DISTANCES.iter().zip(outcomes) {
            let at: f64 = print(hi + d).parse().unwrap();
            let dly = if *outcome == "1" { law(at - hi) } else { -1.0 };
            records.push(record("mpoint", &[("edge", "rise".into()), ("at", print(at)), ("out", outcome.to_string()), ("dly", print(dly))]));
        }
        records
    }

    #[test]
    fn a_deck_read_back_gives_the_law() {
        let records = lines(&["1"; 5]);
        let read = read(&records, &target(), 1e-11, 1e-11).unwrap();
        let fit = read.measured.unwrap();
        assert!((fit.tau - 44e-12).abs() < 0.01e-12, "{:e}", fit.tau);
        assert!((fit.tm - (TM + EDGE_AT)).abs() <= RESOLUTION, "{:e}", fit.tm);
        assert!(fit.tm_width <= RESOLUTION && fit.tm_width > 0.0);
        assert_eq!(fit.points.len(), 5);
        assert_eq!(fit.transients, records.len() - 1);
        // the other edge's lines are not this edge's
        let fall = Target { edge: Edge::Fall, ..target() };
        assert!(super::read(&records, &fall, 1e-11, 1e-11).is_err());
    }

    #[test]
    fn a_run_that_does_not_capture_fails_the_measurement() {
        for outcome in ["2", "3", "4"] {
            let read = read(&lines(&["1", "1", outcome, "1", "1"]), &target(), 1e-11, 1e-11).unwrap();
            let reason = read.measured.unwrap_err();
            assert!(reason.contains("0.0200 ps past the boundary ended"), "{reason}");
        }
    }

    #[test]
    fn a_search_that_does_not_close_fails_the_measurement() {
        // every halving captured and so did the low end: the bracket ends agree
        let steps = vec![
            record("mtm", &[("edge", "rise".into()), ("at", print(-0.13e-12)), ("end", "0".into()), ("pass", "1".into()), ("out", "1".into()), ("dly", print(300e-12))]),
            record("mtm", &[("edge", "rise".into()), ("at", print(-0.95e-12)), ("end", "1".into()), ("pass", "1".into()), ("out", "1".into()), ("dly", print(200e-12))]),
            record("mtmresult", &[("edge", "rise".into()), ("ok", "0".into()), ("lo", print(-0.95e-12)), ("hi", print(-0.13e-12)), ("steps", "2".into())]),
        ];
        let read = read(&steps, &target(), 1e-11, 1e-11).unwrap();
        assert!(read.measured.unwrap_err().contains("did not close"));
        // points run past a boundary that was not found are a garbled deck
        let mut more = steps.clone();
        more.push(record("mpoint", &[("edge", "rise".into()), ("at", print(-0.12e-12)), ("out", "1".into()), ("dly", print(300e-12))]));
        assert!(super::read(&more, &target(), 1e-11, 1e-11).is_err());
    }

    #[test]
    fn a_garbled_deck_fails() {
        let good = lines(&["1"; 5]);
        // a point missing, a result missing or twice, a value garbled, a distance not asked for
        let mut short = good.clone();
        short.pop();
        assert!(read(&short, &target(), 1e-11, 1e-11).is_err());
        let results: Vec<Record> = good.iter().filter(|r| r.kind != "mtmresult").cloned().collect();
        assert!(read(&results, &target(), 1e-11, 1e-11).is_err());
        let mut twice = good.clone();
        twice.push(good.iter().find(|r| r.kind == "mtmresult").unwrap().clone());
        assert!(read(&twice, &target(), 1e-11, 1e-11).is_err());
        let mut garbled = good.clone();
        garbled.last_mut().unwrap().fields.insert("dly".into(), "4.4E-1O".into());
        assert!(read(&garbled, &target(), 1e-11, 1e-11).is_err());
        let mut moved = good.clone();
        let at = moved.last().unwrap().value("at").unwrap();
        moved.last_mut().unwrap().fields.insert("at".into(), print(at + 0.01e-12));
        assert!(read(&moved, &target(), 1e-11, 1e-11).unwrap_err().to_string().contains("was asked for"));
    }

    #[test]
    fn the_first_pair_is_the_least_either_way() {
        let point = |clock: f64, data: f64| ConstraintPoint {
            edge: "rise".into(),
            clock_slew: clock,
            data_slew: data,
            tcq0: 0.0,
            tm: 0.0,
            setup: 0.0,
            pushout: 0.0,
            hold: 0.0,
            fit_setup: 0.0,
            fit_tau: 0.0,
            fit_a: None,
            transients: 0,
            rule: "flop".into(),
        };
        let (a, b) = (point(1e-11, 3e-11), point(1e-11, 1e-11));
        assert_eq!(first_pair(&[a.clone(), b.clone()]), Some((1e-11, 1e-11)));
        assert_eq!(first_pair(&[b, a]), Some((1e-11, 1e-11)));
        assert_eq!(first_pair(&[]), None);
    }

    #[test]
    fn the_deck_runs_each_edge_from_the_setup_boundary() {
        let setting = crate::characterise::testing::setting(40.0, 60.0);
        let flop = crate::netlist::find(".subckt nokit_flop CLK D VGND VNB VPB VPWR Q\n.ends\n", "nokit_flop").unwrap();
        let targets = [target(), Target { edge: Edge::Fall, tm: 71.2e-12, tcq0: 160e-12 }];
        let text = deck(&setting, &flop, 1e-11, 1e-11, &targets).unwrap().text;
        spice::check_control(&text).unwrap();
        assert!(text.contains("alterparam s = '2.976000e-11+($&st)'"), "{text}");
        assert!(text.contains("alterparam s = '7.120000e-11+($&st)'"));
        assert!(text.contains(&format!("let const.lo = {}", num(BRACKET[0]))));
        assert!(text.contains(&format!("hi - lo gt {}", num(RESOLUTION))));
        assert!(text.contains(&format!("let const.gs[4] = {}", num(DISTANCES[4]))));
        assert!(!text.contains("{{"));
        assert!(deck(&setting, &flop, 1e-11, 1e-11, &[]).is_err());
    }

    #[test]
    fn failed_edges_are_misses() {
        let ok = Resolution { edge: "rise".into(), clock_slew: 1e-11, data_slew: 1e-11, measured: Err("x".into()) };
        let misses = misses("sky130_fd_sc_hd__dfxtp_1", &[ok]);
        assert_eq!(misses, vec![("miss:metastability_tau:sky130_fd_sc_hd__dfxtp_1:rise".to_string(), "x".to_string())]);
    }
}
