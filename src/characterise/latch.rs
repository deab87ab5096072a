//! Setup and hold of a latch against its closing edge. While GATE is high Q follows D
//! after tpdq, so the reference is that plateau: setup is the least time D settles before
//! GATE falls with D to Q still at most tpdq plus 10 %, and hold is the least time D
//! stays after GATE falls with Q kept and no excursion over 10 % of vdd.

use super::search::{self, search_verdict, Bisection, Pair, PointSearch, SearchLimits, TraceLimits, Verdict};
use super::ramp::{full_swing, Edge};
use super::Setting;
use crate::model::{Conditions, ConstraintPoint};
use crate::netlist::Subckt;
use crate::spice::{self, num, Deck, Outcome, Record};
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;

/// c is this share of tpdq, so a setup search passes at up to 1.1 tpdq.
pub const PUSHOUT_SHARE: f64 = 0.1;

#[derive(Debug, Clone)]
pub struct Layout {
    pub gate_ramp: f64,
    pub data_ramp: [f64; 2],
    pub t_edge: f64,
    pub t_stop: f64,
    pub s_far: f64,
    pub h_far: f64,
    pub t_step: f64,
}

pub fn layout(conditions: &Conditions, clock_slew: f64, data_slew: f64) -> Result<Layout> {
    let gate_ramp = full_swing(conditions, clock_slew, Edge::Fall)?;
    let data_ramp = [full_swing(conditions, data_slew, Edge::Rise)?, full_swing(conditions, data_slew, Edge::Fall)?];
    let rd = data_ramp[0].max(data_ramp[1]);
    let s_far = rd + gate_ramp / 2.0 + 1e-9;
    let t_edge = 0.2e-9 + s_far + rd / 2.0 + 0.5e-9;
    let t_stop = t_edge + gate_ramp / 2.0 + 2e-9;
    let h_far = t_stop - t_edge + rd;
    Ok(Layout { gate_ramp, data_ramp, t_edge, t_stop, s_far, h_far, t_step: 2e-12 })
}

fn measure(conditions: &Conditions, layout: &Layout, q0: f64, q1: f64, edge_out: Edge, from: f64) -> Result<String> {
    let vdd = conditions.nom_voltage;
    let threshold = match edge_out {
        Edge::Rise => conditions.output_threshold_pct_rise,
        Edge::Fall => conditions.output_threshold_pct_fall,
    };
    let mut params = BTreeMap::new();
    for (key, value) in [
        ("q_mid", threshold / 100.0 * vdd),
        ("t_from", from),
        ("t_end", layout.t_stop - 10.0 * layout.t_step),
        ("t_edge", layout.t_edge),
        ("q0", q0),
        ("q1", q1),
        ("band", 0.1 * vdd),
    ] {
        params.insert(key.to_string(), num(value));
    }
    spice::render(spice::template("measure_q")?, &params)
}

pub fn deck(setting: &Setting, subckt: &Subckt, clock_slew: f64, data_slew: f64, edges: &[Edge], limits: &SearchLimits) -> Result<Deck> {
    let pair = Pair { clock_slew, data_slew, edges: edges.iter().map(|&e| (e, None)).collect() };
    pairs_deck(setting, subckt, &[pair], limits, None)
}

/// A latch contour point passes where Q follows D within 1.1 tpdq and keeps the value
/// after GATE falls.
pub const LATCH_PASS: &str = "(out eq 1) and (dly + cs le limit)";
pub const LATCH_SIGNED: &str = "dly + cs - limit";

/// Time after Q's crossing from which the latch must hold it within 10 % of vdd.
pub const SETTLE: f64 = 100e-12;

/// The outcome fragment of a latch contour point: capture, then no excursion after.
pub fn measure_point(conditions: &Conditions, layout: &Layout, edge: Edge) -> Result<String> {
    let vdd = conditions.nom_voltage;
    let (q0, q1, threshold) = match edge {
        Edge::Rise => (0.0, vdd, conditions.output_threshold_pct_rise),
        Edge::Fall => (vdd, 0.0, conditions.output_threshold_pct_fall),
    };
    let mut params = BTreeMap::new();
    for (key, value) in [
        ("q_mid", threshold / 100.0 * vdd),
        ("t_from", 0.1e-9),
        ("t_end", layout.t_stop - 10.0 * layout.t_step),
        ("t_edge", layout.t_edge),
        ("q0", q0),
        ("q1", q1),
        ("band", 0.1 * vdd),
        ("settle", SETTLE),
    ] {
        params.insert(key.to_string(), num(value));
    }
    spice::render(spice::template("measure_latch")?, &params)
}

/// The latch's searches and, where asked, its contours after them in the same deck.
pub fn deck_with(
    setting: &Setting,
    subckt: &Subckt,
    clock_slew: f64,
    data_slew: f64,
    edges: &[Edge],
    limits: &SearchLimits,
    trace: Option<&TraceLimits>,
) -> Result<Deck> {
    let pair = Pair { clock_slew, data_slew, edges: edges.iter().map(|&e| (e, None)).collect() };
    pairs_deck(setting, subckt, &[pair], limits, trace)
}

/// The wide brackets of the setup and hold searches at one slew pair.
pub fn brackets(layout: &Layout) -> ([f64; 2], [f64; 2]) {
    let rd = layout.data_ramp[0].max(layout.data_ramp[1]);
    let span = (layout.gate_ramp + rd) / 2.0;
    let setup = [-span - 100e-12, (span + 0.5e-9).min(layout.s_far - rd)];
    // D may leave well before GATE falls and Q still keep it, once D has reached the
    // storage node, so the hold bracket reaches further down than the setup one
    let hold = [(-span - 400e-12).max(rd - layout.s_far + 50e-12), span + 0.5e-9];
    (setup, hold)
}

/// One deck for several slew pairs, each opened by a `pair` line and its timing. The tracer
/// starts from the setup search's failing end, the setup and the hold, and uses tpdq as its
/// reference.
pub fn pairs_deck(setting: &Setting, subckt: &Subckt, pairs: &[Pair], limits: &SearchLimits, trace: Option<&TraceLimits>) -> Result<Deck> {
    let conditions = &setting.conditions;
    let vdd = conditions.nom_voltage;
    let first = pairs.first().ok_or_else(|| anyhow!("a constraint deck needs a slew pair"))?;
    let mut searches = String::new();
    for (id, pair) in pairs.iter().enumerate() {
        let layout = layout(conditions, pair.clock_slew, pair.data_slew)?;
        let rd = layout.data_ramp[0].max(layout.data_ramp[1]);
        let (setup, hold) = brackets(&layout);
        searches.push_str(&format!(
            "* slew pair {id}: gate slew {}, data slew {}\necho \"eptick pair id={id}\"\nalterparam rg = {}\nalterparam te = {}\n",
            num(pair.clock_slew),
            num(pair.data_slew),
            num(layout.gate_ramp),
            num(layout.t_edge)
        ));
        for &(edge, predicted) in &pair.edges {
            let (v0, v1, out_edge, back) = match edge {
                Edge::Rise => (0.0, vdd, Edge::Rise, Edge::Fall),
                Edge::Fall => (vdd, 0.0, Edge::Fall, Edge::Rise),
            };
            let measure_setup = measure(conditions, &layout, v0, v1, out_edge, 0.1e-9)?;
            let measure_hold = measure(conditions, &layout, v1, v0, back, layout.t_edge - layout.gate_ramp / 2.0)?;
            let setup_search = search::bisection(
                &Bisection {
                    what: "setup, the least D-to-GATE time with D to Q at most the limit",
                    kind: "lsu",
                    edge: edge.name(),
                    var: "s",
                    measure: &measure_setup,
                    after: "let const.dq = dly + st",
                    pass: "(out eq 1) and (dq le limit)",
                    fields: "dq=$&dq",
                    result: "sok",
                    guard: "1",
                    predicted: predicted.map(|p| p.setup),
                    wide: setup,
                    t_step: layout.t_step,
                    t_stop: layout.t_stop,
                    signed: Some(("out eq 1", "dq - limit")),
                },
                limits,
            )?;
            let hold_search = search::bisection(
                &Bisection {
                    what: "hold, the least time D stays after GATE falls with Q kept and no excursion",
                    kind: "lho",
                    edge: edge.name(),
                    var: "h",
                    measure: &measure_hold,
                    after: "",
                    pass: "out eq 2",
                    fields: "",
                    result: "hok",
                    guard: "1",
                    predicted: predicted.map(|p| p.hold),
                    wide: hold,
                    t_step: layout.t_step,
                    t_stop: layout.t_stop,
                    signed: None,
                },
                limits,
            )?;
            let mut params: BTreeMap<String, String> = BTreeMap::new();
            params.insert("edge".into(), edge.name().into());
            params.insert("edge_name".into(), format!("D {}", if edge == Edge::Rise { "rising" } else { "falling" }));
            params.insert("measure_setup".into(), measure_setup);
            params.insert("setup_search".into(), setup_search);
            params.insert("hold_search".into(), hold_search);
            for (key, value) in [
                ("data_ramp", layout.data_ramp[if edge == Edge::Rise { 0 } else { 1 }]),
                ("v0", v0),
                ("v1", v1),
                ("s_far", layout.s_far),
                ("h_far", layout.h_far),
                ("t_step", layout.t_step),
                ("t_stop", layout.t_stop),
                ("limit_share", 1.0 + PUSHOUT_SHARE),
            ] {
                params.insert(key.into(), num(value));
            }
            searches.push_str(&spice::render(spice::template("latch_edge")?, &params)?);
            if let Some(trace) = trace {
                searches.push_str(&format!("* the tracer's starting values from the latch searches\nlet const.ok = sok\nlet const.tm = lsulo\nlet const.bests = lsu\nlet const.hi = lho\nlet const.tcq0 = tpdq\nlet const.clo = lsulo\nlet const.chi = lsu + {}\n", num(limits.resolution)));
                let span = trace.span_of(layout.gate_ramp, rd);
                let measure = measure_point(conditions, &layout, edge)?;
                searches.push_str(&search::contour_fragment(edge, &measure, LATCH_PASS, LATCH_SIGNED, span, trace, limits, layout.t_step, layout.t_stop)?);
            }
        }
    }
    let what = if trace.is_some() { "contours" } else { "setup and hold" };
    let layout = layout(conditions, first.clock_slew, first.data_slew)?;
    let (title, name) = search::pair_deck_names(&subckt.name, what, "gate", pairs)?;
    let text = bench(setting, subckt, &layout, &title, searches)?;
    Ok(Deck { name, text })
}

/// A plateau reference for each edge and then the point searches, in one deck; the
/// latch's counterpart of the flip-flop's point search deck.
pub fn point_search_deck(
    setting: &Setting,
    subckt: &Subckt,
    clock_slew: f64,
    data_slew: f64,
    searches: &[PointSearch],
    limits: &SearchLimits,
) -> Result<Deck> {
    let conditions = &setting.conditions;
    let vdd = conditions.nom_voltage;
    let layout = layout(conditions, clock_slew, data_slew)?;
    let mut body = String::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mine: Vec<_> = searches.iter().filter(|p| p.edge == edge).collect();
        if mine.is_empty() {
            continue;
        }
        let (v0, v1, out_edge) = match edge {
            Edge::Rise => (0.0, vdd, Edge::Rise),
            Edge::Fall => (vdd, 0.0, Edge::Fall),
        };
        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("edge".into(), edge.name().into());
        params.insert("measure".into(), measure(conditions, &layout, v0, v1, out_edge, 0.1e-9)?);
        for (key, value) in [
            ("data_ramp", layout.data_ramp[if edge == Edge::Rise { 0 } else { 1 }]),
            ("v0", v0),
            ("v1", v1),
            ("s_far", layout.s_far),
            ("h_far", layout.h_far),
            ("t_step", layout.t_step),
            ("t_stop", layout.t_stop),
        ] {
            params.insert(key.into(), num(value));
        }
        body.push_str(&spice::render(spice::template("latch_reference")?, &params)?);
        let point_measure = measure_point(conditions, &layout, edge)?;
        body.push_str(&search::point_searches(&mine, edge, &point_measure, LATCH_PASS, limits, layout.t_step, layout.t_stop)?);
    }
    let title = format!("{} contour points, gate slew {}, data slew {}", subckt.name, num(clock_slew), num(data_slew));
    let text = bench(setting, subckt, &layout, &title, body)?;
    Ok(Deck { name: format!("{} contour points {:.0}p/{:.0}p", subckt.name, clock_slew * 1e12, data_slew * 1e12), text })
}

/// What a direct run checks.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Direct {
    /// D settles s before GATE falls: Q must follow within 1.1 tpdq
    Setup,
    /// D leaves h after GATE falls: Q must keep its value
    Hold,
}

/// Single runs at given (s, h), each read by the rule of its kind.
pub fn direct_deck(setting: &Setting, subckt: &Subckt, clock_slew: f64, data_slew: f64, runs: &[(Edge, Direct, f64, f64)]) -> Result<Deck> {
    let conditions = &setting.conditions;
    let vdd = conditions.nom_voltage;
    let layout = layout(conditions, clock_slew, data_slew)?;
    let mut body = String::new();
    for (id, &(edge, kind, s, h)) in runs.iter().enumerate() {
        let (v0, v1, out_edge, back) = match edge {
            Edge::Rise => (0.0, vdd, Edge::Rise, Edge::Fall),
            Edge::Fall => (vdd, 0.0, Edge::Fall, Edge::Rise),
        };
        let measure = match kind {
            Direct::Setup => measure(conditions, &layout, v0, v1, out_edge, 0.1e-9)?,
            Direct::Hold => measure(conditions, &layout, v1, v0, back, layout.t_edge - layout.gate_ramp / 2.0)?,
        };
        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("id".into(), id.to_string());
        params.insert("edge".into(), edge.name().into());
        params.insert("measure".into(), measure);
        for (key, value) in [
            ("data_ramp", layout.data_ramp[if edge == Edge::Rise { 0 } else { 1 }]),
            ("v0", v0),
            ("v1", v1),
            ("s", s),
            ("h", h),
            ("t_step", layout.t_step),
            ("t_stop", layout.t_stop),
        ] {
            params.insert(key.into(), num(value));
        }
        body.push_str(&spice::render(spice::template("latch_direct")?, &params)?);
    }
    let title = format!("{} direct runs, gate slew {}, data slew {}", subckt.name, num(clock_slew), num(data_slew));
    let text = bench(setting, subckt, &layout, &title, body)?;
    Ok(Deck { name: format!("{} direct {:.0}p/{:.0}p", subckt.name, clock_slew * 1e12, data_slew * 1e12), text })
}

fn bench(setting: &Setting, subckt: &Subckt, layout: &Layout, title: &str, searches: String) -> Result<String> {
    let values = [
        ("gate_ramp", layout.gate_ramp),
        ("t_edge", layout.t_edge),
        ("s_far", layout.s_far),
        ("h_far", layout.h_far),
        ("load", setting.constraint_load),
    ];
    search::bench_text(setting, subckt, "latch_constraint", title, &["GATE", "D", "Q"], searches, &values)
}

/// Read one edge's latch searches; None where a search failed, with the reason.
pub fn read_edge(records: &[Record], edge: Edge, clock_slew: f64, data_slew: f64, limits: &SearchLimits) -> Result<std::result::Result<ConstraintPoint, String>> {
    let mine: Vec<&Record> = records.iter().filter(|r| r.fields.get("edge").map(String::as_str) == Some(edge.name())).collect();
    let reference = mine.iter().find(|r| r.kind == "lref").ok_or_else(|| anyhow!("no latch reference line for D {}", edge.name()))?;
    if reference.outcome()? != Outcome::Captured {
        return Ok(Err("the reference run did not follow D".into()));
    }
    let tpdq = reference.value("dq")?;
    let limit = (1.0 + PUSHOUT_SHARE) * tpdq;
    let result = |kind: &str| mine.iter().copied().find(|r| r.kind == kind).ok_or_else(|| anyhow!("no {kind} line for D {}", edge.name()));
    let setup_steps: Vec<&Record> = mine.iter().copied().filter(|r| r.kind == "lsu").collect();
    let near = |r: &Record| Ok(r.outcome()? == Outcome::Captured && (r.value("dq")? - limit).abs() <= 1e-5 * limit);
    let pass = |r: &Record| Ok(r.outcome()? == Outcome::Captured && r.value("dq")? <= limit);
    let setup = match search_verdict(&setup_steps, result("lsuresult")?, "s", pass, near, limits)? {
        Verdict::Found(value) => value,
        other => return Ok(Err(format!("setup search: {other:?}"))),
    };
    let hold_steps: Vec<&Record> = mine.iter().copied().filter(|r| r.kind == "lho").collect();
    let hold = match search_verdict(&hold_steps, result("lhoresult")?, "h", |r| Ok(r.outcome()? == Outcome::Kept), |_| Ok(false), limits)? {
        Verdict::Found(value) => value,
        other => return Ok(Err(format!("hold search: {other:?}"))),
    };
    let transients = mine.iter().filter(|r| r.is_transient()).count();
    Ok(Ok(ConstraintPoint {
        edge: edge.name().into(),
        clock_slew,
        data_slew,
        tcq0: tpdq,
        tm: setup,
        setup,
        pushout: PUSHOUT_SHARE * tpdq,
        hold,
        fit_setup: setup,
        fit_tau: 0.0,
        fit_a: None,
        transients,
        rule: "latch".into(),
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record(kind: &str, fields: &[(&str, String)]) -> Record {
        Record { kind: kind.into(), fields: fields.iter().map(|(k, v)| (k.to_string(), v.clone())).collect() }
    }

    /// A deck's lines for one edge, from a D-to-Q curve and a hold boundary, replayed the way
    /// the deck's bisections run them.
    fn lines(dq: impl Fn(f64) -> f64, hold_edge: f64, tpdq: f64) -> Vec<Record> {
        let limit = (1.0 + PUSHOUT_SHARE) * tpdq;
        let mut out = vec![record("lref", &[("edge", "rise".into()), ("out", "1".into()), ("dq", format!("{tpdq:e}"))])];
        let (mut lo, mut hi) = (-200e-12, 400e-12);
        let mut steps = vec![lo, hi];
        let mut k = 0;
        while k < 2 || (hi - lo > 0.25e-12 && k < 18) {
            let s = if k < 2 { steps[k] } else { (lo + hi) / 2.0 };
            let value = dq(s);
            let pass = if value <= limit { "1" } else { "0" };
            out.push(record("lsu", &[("edge", "rise".into()), ("s", format!("{s:e}")), ("out", "1".into()), ("pass", pass.into()), ("dq", format!("{value:e}"))]));
            if k >= 2 {
                if value <= limit {
                    hi = s
                } else {
                    lo = s
                }
                steps.push(s);
            }
            k += 1;
        }
        out.push(record("lsuresult", &[("edge", "rise".into()), ("ok", "1".into()), ("lo", format!("{lo:e}")), ("hi", format!("{hi:e}")), ("steps", k.to_string())]));
        let (mut lo, mut hi) = (-300e-12, 300e-12);
        for (k, h) in [lo, hi].into_iter().enumerate() {
            let kept = if k == 1 { "2" } else { "1" };
            out.push(record("lho", &[("edge", "rise".into()), ("h", format!("{h:e}")), ("out", kept.into()), ("pass", if k == 1 { "1" } else { "0" }.into())]));
        }
        while hi - lo > 0.25e-12 {
            let h = (lo + hi) / 2.0;
            let kept = h >= hold_edge;
            out.push(record("lho", &[("edge", "rise".into()), ("h", format!("{h:e}")), ("out", if kept { "2" } else { "1" }.into()), ("pass", if kept { "1" } else { "0" }.into())]));
            if kept {
                hi = h
            } else {
                lo = h
            }
        }
        let count = out.iter().filter(|r| r.kind == "lho").count();
        out.push(record("lhoresult", &[("edge", "rise".into()), ("ok", "1".into()), ("lo", format!("{lo:e}")), ("hi", format!("{hi:e}")), ("steps", count.to_string())]));
        out
    }

    #[test]
    fn setup_is_the_plateau_edge_whatever_the_noise() {
        // while GATE is high D to Q is tpdq flat (tcq falls with slope -1), with 3 % ripple;
        // below 40 ps it climbs by tpdq every 5 ps, so it crosses 1.1 tpdq just under 40 ps
        let tpdq = 150e-12;
        let edge = 40e-12;
        let expected = edge - 5e-12 * (0.1 - 0.5e-12 / tpdq);
        for phase in [0.0, 1.3] {
            let dq = |s: f64| {
                if s >= edge {
                    tpdq * (1.0 + 0.03 * ((s * 1e12 + phase) * 2.1).sin())
                } else {
                    tpdq * (1.0 + (edge - s) / 5e-12) + 0.5e-12
                }
            };
            let records = lines(dq, -30e-12, tpdq);
            let point = read_edge(&records, Edge::Rise, 10e-12, 10e-12, &SearchLimits::default()).unwrap().unwrap();
            assert!(point.setup >= expected && point.setup - expected <= 0.25e-12, "setup {:e}, expected {expected:e}", point.setup);
            assert!((point.hold - -30e-12).abs() <= 0.25e-12, "hold {:e}", point.hold);
            assert_eq!(point.rule, "latch");
        }
    }

    #[test]
    fn a_reference_that_does_not_follow_d_fails() {
        let mut records = lines(|s| if s >= 40e-12 { 150e-12 } else { 300e-12 }, -30e-12, 150e-12);
        records[0].fields.insert("out".into(), "2".into());
        assert!(read_edge(&records, Edge::Rise, 10e-12, 10e-12, &SearchLimits::default()).unwrap().is_err());
        records[0].fields.insert("out".into(), "1".into());
        let missing: Vec<Record> = records.into_iter().filter(|r| r.kind != "lsuresult").collect();
        assert!(read_edge(&missing, Edge::Rise, 10e-12, 10e-12, &SearchLimits::default()).is_err());
    }
}
