//! Setup and hold of a flip-flop at one slew pair. One deck runs, for each D edge, the
//! reference clock-to-Q, the bisection for the capture boundary tm, a golden-section
//! search for the least D-to-Q delay in ln(s - tm), and the hold bisection, whose limit is
//! clock-to-Q pushed out by the larger of the pushout found at setup and 2.5 % of tcq0 (at
//! least 1 ps). The searches themselves run in ngspice's control language, and the same deck
//! can go on to trace the edge's contour.

use super::ramp::{full_swing, Edge};
use super::search::{self, point_searches, search_verdict, Bisection, Pair, PointSearch, SearchLimits, TraceLimits, Verdict};
use super::Setting;
use crate::model::{Conditions, ConstraintPoint};
use crate::netlist::Subckt;
use crate::spice::{self, num, Deck, Record};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

/// Times of the stimulus for one slew pair.
#[derive(Debug, Clone)]
pub struct Layout {
    pub clock_ramp: f64,
    pub data_ramp: [f64; 2],
    pub t_init: f64,
    pub t_fall: f64,
    pub t_edge: f64,
    pub t_stop: f64,
    pub s_far: f64,
    pub h_far: f64,
    pub t_step: f64,
}

pub fn layout(conditions: &Conditions, clock_slew: f64, data_slew: f64) -> Result<Layout> {
    let clock_ramp = full_swing(conditions, clock_slew, Edge::Rise)?;
    let data_ramp = [full_swing(conditions, data_slew, Edge::Rise)?, full_swing(conditions, data_slew, Edge::Fall)?];
    let rd = data_ramp[0].max(data_ramp[1]);
    let t_init = 0.1e-9 + clock_ramp / 2.0;
    let t_fall = t_init + clock_ramp + 1e-9;
    let s_far = rd + clock_ramp / 2.0 + 1e-9;
    let t_edge = t_fall + clock_ramp / 2.0 + s_far + rd / 2.0 + 0.1e-9;
    let t_stop = t_edge + clock_ramp / 2.0 + 2e-9;
    let h_far = t_stop - t_edge + rd;
    Ok(Layout { clock_ramp, data_ramp, t_init, t_fall, t_edge, t_stop, s_far, h_far, t_step: 2e-12 })
}

/// Brackets wide enough for the kit's flip-flops at these ramps: D settling half the two
/// ramps and 100 ps after the clock does not capture, and half the ramps and 500 ps before
/// it does. Each widening moves both ends out by another 200 ps, within the stimulus.
pub fn brackets(layout: &Layout, widen: u32) -> ([f64; 2], [f64; 2]) {
    let rd = layout.data_ramp[0].max(layout.data_ramp[1]);
    let span = (layout.clock_ramp + rd) / 2.0;
    let extra = 200e-12 * widen as f64;
    let earliest = rd - layout.s_far + 50e-12;
    let latest = layout.s_far - rd;
    let setup = [-span - 100e-12 - extra, (span + 0.5e-9 + extra).min(latest)];
    let hold = [(-span - 100e-12 - extra).max(earliest), span + 0.5e-9 + extra];
    (setup, hold)
}
/// Both D edges at one slew pair from the wide brackets, widened `widen` times.
pub fn deck(setting: &Setting, subckt: &Subckt, clock_slew: f64, data_slew: f64, edges: &[Edge], limits: &SearchLimits, widen: u32) -> Result<Deck> {
    let pair = Pair { clock_slew, data_slew, edges: edges.iter().map(|&e| (e, None)).collect() };
    pairs_deck(setting, subckt, &[pair], limits, widen, None)
}

/// Points run about a predicted least D-to-Q point, one stencil step apart. Three fix the
/// parabola, and the bench repeats clock-to-Q to 0.02 ps or better, so two more points a
/// stencil step further out would add two transients an edge and little else.
pub const PREDICTED_POINTS: usize = 3;

/// A flip-flop contour point passes where Q captures within the clock-to-Q limit.
pub const FLOP_PASS: &str = "(out eq 1) and (dly le limit)";
pub const FLOP_SIGNED: &str = "dly - limit";

/// The searches of one slew pair and, where asked, its contours after them.
#[allow(clippy::too_many_arguments)]
pub fn deck_with(
    setting: &Setting,
    subckt: &Subckt,
    clock_slew: f64,
    data_slew: f64,
    edges: &[Edge],
    limits: &SearchLimits,
    widen: u32,
    trace: Option<&TraceLimits>,
) -> Result<Deck> {
    let pair = Pair { clock_slew, data_slew, edges: edges.iter().map(|&e| (e, None)).collect() };
    pairs_deck(setting, subckt, &[pair], limits, widen, trace)
}

/// One deck for several slew pairs, each opened by a `pair` line and the bench's timing for
/// its ramps, so one model load serves them all.
pub fn pairs_deck(setting: &Setting, subckt: &Subckt, pairs: &[Pair], limits: &SearchLimits, widen: u32, trace: Option<&TraceLimits>) -> Result<Deck> {
    let conditions = &setting.conditions;
    let first = pairs.first().ok_or_else(|| anyhow!("a constraint deck needs a slew pair"))?;
    if limits.min_steps > 32 {
        bail!("the bench keeps 32 minimisation points, and {} were asked for", limits.min_steps);
    }
    // the references this deck runs, one slot for each D edge and clock slew
    let mut slots: Vec<(Edge, u64)> = Vec::new();
    let mut searches = String::new();
    for (id, pair) in pairs.iter().enumerate() {
        let layout = layout(conditions, pair.clock_slew, pair.data_slew)?;
        let (setup_bracket, hold_bracket) = brackets(&layout, widen);
        searches.push_str(&format!(
            "* slew pair {id}: clock slew {}, data slew {}\necho \"eptick pair id={id}\"\n",
            num(pair.clock_slew),
            num(pair.data_slew)
        ));
        for (key, value) in [("rc", layout.clock_ramp), ("t1", layout.t_init), ("t2", layout.t_fall), ("te", layout.t_edge)] {
            searches.push_str(&format!("alterparam {key} = {}\n", num(value)));
        }
        for &(edge, predicted) in &pair.edges {
            let (v0, v1, measure) = measure(conditions, &layout, edge)?;
            let bisect = |what: &str, kind: &str, var: &str, pass: &str, result: &str, guard: &str, predicted: Option<[f64; 2]>, wide: [f64; 2], signed: Option<(&str, &str)>| {
                search::bisection(
                    &Bisection {
                        what,
                        kind,
                        edge: edge.name(),
                        var,
                        measure: &measure,
                        after: "",
                        pass,
                        fields: "dly=$&dly",
                        result,
                        guard,
                        predicted,
                        wide,
                        t_step: layout.t_step,
                        t_stop: layout.t_stop,
                        signed,
                    },
                    limits,
                )
            };
            let capture = bisect("capture boundary", "tm", "s", "out eq 1", "ok", "1", predicted.map(|p| p.setup), setup_bracket, None)?;
            let hold = bisect("hold", "hold", "h", "(out eq 1) and (dly le limit)", "hok", "(ok ne 0) and (fok ne 0)", predicted.map(|p| p.hold), hold_bracket, Some(("out eq 1", FLOP_SIGNED)))?;
            let mut params: BTreeMap<String, String> = BTreeMap::new();
            params.insert("edge".into(), edge.name().into());
            params.insert("edge_name".into(), format!("D {}", if edge == Edge::Rise { "rising" } else { "falling" }));
            params.insert("capture_search".into(), capture);
            params.insert("hold_search".into(), hold);
            for (key, value) in [
                ("data_ramp", layout.data_ramp[if edge == Edge::Rise { 0 } else { 1 }]),
                ("v0", v0),
                ("v1", v1),
                ("s_far", layout.s_far),
                ("h_far", layout.h_far),
                ("t_step", layout.t_step),
                ("t_stop", layout.t_stop),
                ("u_lo", (limits.golden_low / 1e-12).ln()),
                ("u_hi", (limits.golden_high / 1e-12).ln()),
            ] {
                params.insert(key.into(), num(value));
            }
            params.insert("measure".into(), measure.clone());
            let key = (edge, pair.clock_slew.to_bits());
            let reference = match (predicted.and_then(|p| p.reference), slots.iter().position(|s| *s == key)) {
                (Some(tcq0), _) => Reference::Measured(tcq0),
                (None, Some(slot)) => Reference::Earlier(slot),
                (None, None) => {
                    slots.push(key);
                    Reference::Run(slots.len() - 1)
                }
            };
            params.insert("reference".into(), reference_run(edge, &measure, &layout, reference));
            params.insert("golden_steps".into(), limits.golden_steps.to_string());
            params.insert("min_steps".into(), limits.min_steps.to_string());
            params.insert("floor_share".into(), num(limits.floor_share));
            params.insert("floor_least".into(), num(limits.floor_least));
            params.insert("stencil".into(), num(limits.stencil));
            let least = predicted.and_then(|p| p.least);
            params.insert("predicted".into(), if least.is_some() { "1" } else { "0" }.into());
            params.insert("offset".into(), num(least.unwrap_or(0.0)));
            let stencil = |what: &str, centre: &str, count: usize, first: usize, mode: usize| -> Result<String> {
                let mut p: BTreeMap<String, String> = BTreeMap::new();
                let half = if count == PREDICTED_POINTS { PREDICTED_POINTS / 2 } else { 2 };
                for (key, value) in [("what", what.to_string()), ("centre", centre.to_string()), ("count", count.to_string()), ("first", first.to_string()), ("mode", mode.to_string()), ("half", half.to_string())] {
                    p.insert(key.into(), value);
                }
                p.insert("stencil".into(), num(limits.stencil));
                p.insert("t_step".into(), num(layout.t_step));
                p.insert("t_stop".into(), num(layout.t_stop));
                p.insert("measure".into(), measure.clone());
                p.insert("edge".into(), edge.name().into());
                spice::render(spice::template("flop_stencil")?, &p)
            };
            params.insert("predicted_stencil".into(), stencil("the predicted least point and the stencil about it", &format!("tm + {}", num(least.unwrap_or(0.0))), PREDICTED_POINTS, 0, 5)?);
            params.insert("predicted_points".into(), PREDICTED_POINTS.to_string());
            params.insert("predicted_middle".into(), (PREDICTED_POINTS / 2).to_string());
            params.insert("searched_stencil".into(), stencil("the stencil about the least point searched", "bests", 4, limits.min_steps, 4)?);
            let mut fit: BTreeMap<String, String> = BTreeMap::new();
            fit.insert("edge".into(), edge.name().into());
            fit.insert("stencil".into(), num(limits.stencil));
            params.insert("fit".into(), spice::render(spice::template("flop_fit")?, &fit)?);
            searches.push_str(&spice::render(spice::template("flop_edge")?, &params)?);
            if let Some(trace) = trace {
                let span = trace.span_of(layout.clock_ramp, layout.data_ramp[0].max(layout.data_ramp[1]));
                // the setup end lies where clock-to-Q meets the limit with hold a span away,
                // which is at the setup the searches found, give or take the floor
                searches.push_str(&format!(
                    "* the bracket of the contour's first point\nlet const.clo = setup - {w}\nlet const.chi = setup + {w}\n",
                    w = num(trace.least_width)
                ));
                searches.push_str(&search::contour_fragment(edge, &measure, FLOP_PASS, FLOP_SIGNED, span, trace, limits, layout.t_step, layout.t_stop)?);
            }
        }
    }
    let declared: String = (0..slots.len()).map(|slot| format!("let rq{slot} = 0\nlet ro{slot} = 0\n")).collect();
    let searches = format!("* references kept for later pairs of the same clock slew\n{declared}{searches}");
    let what = if trace.is_some() { "contours" } else { "setup and hold" };
    let layout = layout(conditions, first.clock_slew, first.data_slew)?;
    let (title, name) = search::pair_deck_names(&subckt.name, what, "clock", pairs)?;
    let text = bench(setting, subckt, &layout, &title, searches)?;
    Ok(Deck { name, text })
}

/// Whether a fit line's offset `x` (ps, from the deck's full-precision arithmetic) is the
/// distance from the least point `best` to the point `s`, both as echoed. The echo keeps six
/// significant digits, so each time carries up to half a unit of its sixth digit, which is
/// 0.0005 ps at 100 ps and 0.005 ps at 1 ns.
fn offset_agrees(s: f64, best: f64, x: f64) -> bool {
    let rounding = |value: f64| if value == 0.0 { 0.0 } else { 0.5 * 10f64.powf(value.abs().log10().floor() - 5.0) };
    ((s - best) * 1e12 - x).abs() <= 1e-3 + (rounding(s) + rounding(best)) * 1e12
}

/// Where a D edge's reference clock-to-Q comes from.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Reference {
    /// run here, and kept under this deck's name for later pairs of the same clock slew
    Run(usize),
    /// run by an earlier pair of this deck, kept under that name with its outcome
    Earlier(usize),
    /// measured at a pair of the same clock slew in an earlier deck
    Measured(f64),
}

/// The reference clock-to-Q of one D edge, with setup and hold far. A reference taken from
/// elsewhere runs nothing and is echoed as shared; one from this deck carries the outcome
/// of the run it came from.
fn reference_run(edge: Edge, measure: &str, layout: &Layout, reference: Reference) -> String {
    match reference {
        Reference::Measured(tcq0) => format!("let const.tcq0 = {}\necho \"eptick ref edge={} shared=1 dly=$&tcq0\"", num(tcq0), edge.name()),
        Reference::Earlier(slot) => format!("let const.tcq0 = rq{slot}\necho \"eptick ref edge={} shared=1 was=$&ro{slot} dly=$&tcq0\"", edge.name()),
        Reference::Run(slot) => format!(
            "reset\ntran {} {}\n{measure}\nlet const.tcq0 = dly\nlet const.rq{slot} = dly\nlet const.ro{slot} = out\nlet const.n = n + 1\necho \"eptick ref edge={} out=$&out dly=$&dly\"\ndestroy all",
            num(layout.t_step),
            num(layout.t_stop),
            edge.name()
        ),
    }
}

/// The levels D moves between and the outcome fragment for one D edge.
pub(crate) fn measure(conditions: &Conditions, layout: &Layout, edge: Edge) -> Result<(f64, f64, String)> {
    let vdd = conditions.nom_voltage;
    let (v0, v1, threshold) = match edge {
        Edge::Rise => (0.0, vdd, conditions.output_threshold_pct_rise),
        Edge::Fall => (vdd, 0.0, conditions.output_threshold_pct_fall),
    };
    let mut params = BTreeMap::new();
    for (key, value) in [
        ("q_mid", threshold / 100.0 * vdd),
        ("t_from", layout.t_edge - layout.clock_ramp / 2.0),
        ("t_end", layout.t_stop - 10.0 * layout.t_step),
        ("t_edge", layout.t_edge),
        ("q0", v0),
        ("q1", v1),
        ("band", 0.1 * vdd),
    ] {
        params.insert(key.to_string(), num(value));
    }
    Ok((v0, v1, spice::render(spice::template("measure_q")?, &params)?))
}

/// Single transients at given (s, h) on the same bench, each echoing its outcome and
/// clock-to-Q; a second calculation for what the searches found.
pub fn direct_deck(setting: &Setting, subckt: &Subckt, clock_slew: f64, data_slew: f64, runs: &[(Edge, f64, f64)]) -> Result<Deck> {
    let layout = layout(&setting.conditions, clock_slew, data_slew)?;
    let mut body = String::new();
    for (id, &(edge, s, h)) in runs.iter().enumerate() {
        let (v0, v1, measure) = measure(&setting.conditions, &layout, edge)?;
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
        body.push_str(&spice::render(spice::template("flop_direct")?, &params)?);
    }
    let title = format!("{} direct runs, clock slew {}, data slew {}", subckt.name, num(clock_slew), num(data_slew));
    let text = bench(setting, subckt, &layout, &title, body)?;
    Ok(Deck { name: format!("{} direct {:.0}p/{:.0}p", subckt.name, clock_slew * 1e12, data_slew * 1e12), text })
}

/// A reference run for each edge and then the point searches, in one deck.
pub fn point_search_deck(
    setting: &Setting,
    subckt: &Subckt,
    clock_slew: f64,
    data_slew: f64,
    searches: &[PointSearch],
    limits: &SearchLimits,
) -> Result<Deck> {
    let layout = layout(&setting.conditions, clock_slew, data_slew)?;
    let mut body = String::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mine: Vec<&PointSearch> = searches.iter().filter(|p| p.edge == edge).collect();
        if mine.is_empty() {
            continue;
        }
        let (v0, v1, measure) = measure(&setting.conditions, &layout, edge)?;
        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("edge".into(), edge.name().into());
        params.insert("measure".into(), measure.clone());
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
        body.push_str(&spice::render(spice::template("flop_reference")?, &params)?);
        body.push_str(&point_searches(&mine, edge, &measure, FLOP_PASS, limits, layout.t_step, layout.t_stop)?);
    }
    let title = format!("{} contour points, clock slew {}, data slew {}", subckt.name, num(clock_slew), num(data_slew));
    let text = bench(setting, subckt, &layout, &title, body)?;
    Ok(Deck { name: format!("{} contour points {:.0}p/{:.0}p", subckt.name, clock_slew * 1e12, data_slew * 1e12), text })
}

pub(crate) fn bench(setting: &Setting, subckt: &Subckt, layout: &Layout, title: &str, body: String) -> Result<String> {
    let values = [
        ("clock_ramp", layout.clock_ramp),
        ("t_init", layout.t_init),
        ("t_fall", layout.t_fall),
        ("t_edge", layout.t_edge),
        ("s_far", layout.s_far),
        ("h_far", layout.h_far),
        ("load", setting.constraint_load),
    ];
    search::bench_text(setting, subckt, "flop_constraint", title, &["CLK", "D", "Q"], body, &values)
}

/// Why one edge's searches gave no result.
#[derive(Debug, Clone, PartialEq)]
pub enum EdgeFailure {
    /// the two ends of a bracket gave the same outcome
    EndsAgree(&'static str),
    /// the bracket was still wider than the resolution when the steps ran out
    OutOfSteps(&'static str),
    /// the reference run did not capture
    Reference,
    /// the final bracket's points give no least point
    Vertex(String),
}

/// Read one edge's records into a constraint point.
pub fn read_edge(
    records: &[Record],
    edge: Edge,
    clock_slew: f64,
    data_slew: f64,
    limits: &SearchLimits,
) -> Result<std::result::Result<ConstraintPoint, EdgeFailure>> {
    let mine: Vec<&Record> = records.iter().filter(|r| r.fields.get("edge").map(String::as_str) == Some(edge.name())).collect();
    let find = |kind: &str| -> Result<&Record> {
        mine.iter().copied().find(|r| r.kind == kind).ok_or_else(|| anyhow!("no `eptick {kind}` line for D {}", edge.name()))
    };
    // a shared reference from an earlier deck comes from a measured pair, whose own run
    // captured; one from this deck carries the outcome of its run
    let reference = find("ref")?;
    let outcome = match (reference.fields.get("shared"), reference.fields.get("was")) {
        (Some(_), Some(was)) => spice::Outcome::from_code(was)?,
        (Some(_), None) => spice::Outcome::Captured,
        (None, _) => reference.outcome()?,
    };
    if outcome != spice::Outcome::Captured {
        return Ok(Err(EdgeFailure::Reference));
    }
    let tcq0 = reference.value("dly")?;

    // capture boundary
    let tm_steps: Vec<&Record> = mine.iter().copied().filter(|r| r.kind == "tm").collect();
    let tm = match search_verdict(&tm_steps, find("tmresult")?, "s", |r| Ok(r.outcome()? == spice::Outcome::Captured), |_| Ok(false), limits)? {
        Verdict::Found(value) => value,
        Verdict::EndsAgree => return Ok(Err(EdgeFailure::EndsAgree("setup"))),
        Verdict::OutOfSteps => return Ok(Err(EdgeFailure::OutOfSteps("setup"))),
    };

    // least D-to-Q among the visited points
    // modes 0 to 3 are the search's steps, 4 the stencil about its least point, 5 the
    // stencil about a predicted least point
    let all_steps: Vec<(f64, f64, spice::Outcome, u32)> = mine
        .iter()
        .filter(|r| r.kind == "min")
        .map(|r| Ok((r.value("s")?, r.value("dly")?, r.outcome()?, r.value("mode")? as u32)))
        .collect::<Result<Vec<_>>>()?;
    let captured = |modes: &[u32]| -> Vec<(f64, f64)> {
        all_steps.iter().filter(|p| p.2 == spice::Outcome::Captured && modes.contains(&p.3)).map(|p| (p.0, p.1)).collect()
    };
    let visited = captured(&[0, 1, 2, 3, 4, 5]);
    let searched = captured(&[0, 1, 2, 3]);
    let setup_line = find("setup")?;
    let predicted = setup_line.flag("path")?;
    let best = (setup_line.value("best")?, setup_line.value("bestd")?);
    if predicted {
        // the fit's origin is the middle of the points about the prediction
        let centre = all_steps.iter().filter(|p| p.3 == 5).nth(PREDICTED_POINTS / 2).ok_or_else(|| anyhow!("D {}: the predicted stencil has no middle point", edge.name()))?;
        if centre.0 != best.0 || centre.2 != spice::Outcome::Captured {
            bail!("D {}: the fit's origin is not the middle of the predicted stencil", edge.name());
        }
        if !searched.is_empty() {
            bail!("D {}: the deck searched for the least point although the prediction held", edge.name());
        }
    } else {
        // the deck picks the least s + tcq of its search in full precision, before the
        // stencil; its pick must be a visited point and the least within the six digits echoed
        let least = least_dq(&searched).ok_or_else(|| anyhow!("D {}: no minimisation step captured", edge.name()))?;
        if !searched.iter().any(|p| *p == best) || (best.0 + best.1) - (least.0 + least.1) > 0.01e-12 {
            bail!("D {}: the deck's least D-to-Q point differs from its steps", edge.name());
        }
    }

    // setup at the vertex of the parabola through the points about the least one, which the
    // deck echoes in picoseconds from that point so that six digits keep them exact
    let fit_lines = |path: f64| -> Result<Vec<(f64, f64, f64)>> {
        mine.iter().filter(|r| r.kind == "fit" && r.value("path").ok() == Some(path)).map(|r| Ok((r.value("s")?, r.value("x")?, r.value("y")?))).collect()
    };
    if !predicted {
        // a prediction tried first must have failed: no vertex, or one more than a step away
        let tried = fit_lines(1.0)?;
        if !tried.is_empty() {
            let xy: Vec<(f64, f64)> = tried.iter().map(|&(_, x, y)| (x, y)).collect();
            if let Ok((x, _)) = parabola_vertex(&xy) {
                if x.abs() <= limits.stencil / 1e-12 - 1e-3 {
                    bail!("D {}: the deck set aside a predicted vertex {x:.3} ps from its centre", edge.name());
                }
            }
        }
    }
    let fitted = fit_lines(if predicted { 1.0 } else { 0.0 })?;
    for &(s, x, _) in &fitted {
        if !visited.iter().any(|&(vs, _)| vs == s) || !offset_agrees(s, best.0, x) {
            bail!("D {}: the deck fitted a point at s = {s:e} that it never visited", edge.name());
        }
    }
    if fitted.len() as f64 != setup_line.value("points")? {
        bail!("D {}: the deck fitted {} points and echoed {}", edge.name(), setup_line.text("points")?, fitted.len());
    }
    let xy: Vec<(f64, f64)> = fitted.iter().map(|&(_, x, y)| (x, y)).collect();
    let vertex = match parabola_vertex(&xy) {
        Ok(vertex) => vertex,
        Err(reason) => {
            if setup_line.flag("ok")? {
                bail!("D {}: the deck found a vertex where its points give none ({reason:#})", edge.name());
            }
            return Ok(Err(EdgeFailure::Vertex(format!("{reason:#}"))));
        }
    };
    if !setup_line.flag("ok")? {
        bail!("D {}: the deck found no vertex where its points give one", edge.name());
    }
    let setup = setup_line.value("s")?;
    let tcq_setup = setup_line.value("dly")?;
    let (vertex_s, vertex_dq) = (best.0 + vertex.0 * 1e-12, setup_line.value("bestq")? + vertex.1 * 1e-12);
    if (setup - vertex_s).abs() > 0.02e-12 || ((setup + tcq_setup) - vertex_dq).abs() > 0.02e-12 {
        bail!("D {}: the deck's vertex ({setup:e}, {tcq_setup:e}) differs from its points' ({vertex_s:e}, {:e})", edge.name(), vertex_dq - vertex_s);
    }
    let pushout = tcq_setup - tcq0;
    let (fit_tau, fit_a) = fit_pushout(&visited, tm).context(format!("D {} pushout fit", edge.name()))?;
    let limit = tcq_setup.max(tcq0 + (limits.floor_share * tcq0).max(limits.floor_least));
    if (setup_line.value("limit")? - limit).abs() > 1e-5 * limit {
        bail!("D {}: the deck's hold limit {} differs from {limit:e}", edge.name(), setup_line.text("limit")?);
    }

    // hold
    let hold_steps: Vec<&Record> = mine.iter().copied().filter(|r| r.kind == "hold").collect();
    let near = |r: &Record| Ok(r.outcome()? == spice::Outcome::Captured && (r.value("dly")? - limit).abs() <= 1e-5 * limit);
    let pass = |r: &Record| Ok(r.outcome()? == spice::Outcome::Captured && r.value("dly")? <= limit);
    let hold = match search_verdict(&hold_steps, find("holdresult")?, "h", pass, near, limits)? {
        Verdict::Found(value) => value,
        Verdict::EndsAgree => return Ok(Err(EdgeFailure::EndsAgree("hold"))),
        Verdict::OutOfSteps => return Ok(Err(EdgeFailure::OutOfSteps("hold"))),
    };
    let transients = mine.iter().filter(|r| r.is_transient()).count();
    Ok(Ok(ConstraintPoint {
        edge: edge.name().into(),
        clock_slew,
        data_slew,
        tcq0,
        tm,
        setup,
        pushout,
        hold,
        fit_setup: tm + fit_tau,
        fit_tau,
        fit_a: Some(fit_a),
        transients,
        rule: "flop".into(),
    }))
}

/// The vertex of the least-squares parabola through (x, y) points, as (x, y) at the vertex.
/// It needs three points, a parabola that opens upward, and a vertex inside the points'
/// span.
pub fn parabola_vertex(points: &[(f64, f64)]) -> Result<(f64, f64)> {
    if points.len() < 3 {
        bail!("{} points in the final bracket, the parabola needs 3", points.len());
    }
    let sum = |f: &dyn Fn(f64, f64) -> f64| points.iter().map(|&(x, y)| f(x, y)).sum::<f64>();
    let n = points.len() as f64;
    let (sx, sx2, sx3, sx4) = (sum(&|x, _| x), sum(&|x, _| x * x), sum(&|x, _| x.powi(3)), sum(&|x, _| x.powi(4)));
    let (sy, sxy, sx2y) = (sum(&|_, y| y), sum(&|x, y| x * y), sum(&|x, y| x * x * y));
    let det = |m: [[f64; 3]; 3]| {
        m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])
    };
    let a = [[n, sx, sx2], [sx, sx2, sx3], [sx2, sx3, sx4]];
    let b = [sy, sxy, sx2y];
    let d = det(a);
    if d == 0.0 || !d.is_finite() {
        bail!("the bracket's points give a singular fit");
    }
    let with = |column: usize| {
        let mut m = a;
        for row in 0..3 {
            m[row][column] = b[row];
        }
        det(m) / d
    };
    let (c0, c1, c2) = (with(0), with(1), with(2));
    if !(c2 > 0.0) {
        bail!("the parabola through the bracket's points opens downward");
    }
    let x = -c1 / (2.0 * c2);
    let (low, high) = points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(l, h), p| (l.min(p.0), h.max(p.0)));
    if x < low || x > high {
        bail!("the parabola's vertex lies outside the bracket's points");
    }
    Ok((x, c0 + c1 * x + c2 * x * x))
}

/// The visited point with the least D-to-Q delay s + tcq; of equal ones, the first.
pub fn least_dq(points: &[(f64, f64)]) -> Option<(f64, f64)> {
    points.iter().copied().fold(None, |best: Option<(f64, f64)>, point| match best {
        Some(b) if b.0 + b.1 <= point.0 + point.1 => Some(b),
        _ => Some(point),
    })
}

/// Half-width, in ln(s - tm), of the points the pushout fit takes about the best one.
pub const FIT_SPAN: f64 = 0.3;

/// Least-squares fit of tcq = a - tau ln((s - tm)/1 ps), which puts the least D-to-Q delay
/// at s = tm + tau. The log law holds only near tm, and with slow clocks tcq even dips below
/// tcq0 further out, so the fit takes the visited points within FIT_SPAN of the best one in
/// ln(s - tm), or the three nearest where fewer lie that close. Returns (tau, a), where a is
/// the fit's clock-to-Q at s = tm + 1 ps.
pub fn fit_pushout(points: &[(f64, f64)], tm: f64) -> Result<(f64, f64)> {
    let best = least_dq(points).ok_or_else(|| anyhow!("no points to fit"))?;
    if best.0 <= tm {
        bail!("the least D-to-Q point lies at or below tm");
    }
    let log = |d: f64| (d / 1e-12).ln();
    let centre = log(best.0 - tm);
    let mut usable: Vec<(f64, f64)> = points.iter().filter(|(s, _)| *s > tm).map(|(s, tcq)| (*s - tm, *tcq)).collect();
    usable.sort_by(|a, b| (log(a.0) - centre).abs().partial_cmp(&(log(b.0) - centre).abs()).unwrap());
    let near = usable.iter().filter(|p| (log(p.0) - centre).abs() <= FIT_SPAN).count();
    usable.truncate(near.max(3));
    let law = super::resolution::fit(&usable)?;
    Ok((law.tau, law.a))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_dq_in_both_orders() {
        let a = (40e-12, 190e-12);
        let b = (50e-12, 185e-12);
        assert_eq!(least_dq(&[a, b]), Some(a));
        assert_eq!(least_dq(&[b, a]), Some(a));
        assert_eq!(least_dq(&[]), None);
    }

    #[test]
    fn the_fit_recovers_a_log_law() {
        // tcq = 250 ps - 10 ps ln((s - tm)/1 ps): least s + tcq at s = tm + 10 ps
        let tm = 30e-12;
        let tau = 10e-12;
        let points: Vec<(f64, f64)> =
            [4.0, 7.0, 9.0, 10.5, 12.0, 16.0, 25.0].iter().map(|d| (tm + d * 1e-12, 250e-12 - tau * (d * 1e-12 / 1e-12f64).ln())).collect();
        let (fitted, a) = fit_pushout(&points, tm).unwrap();
        assert!((fitted - tau).abs() < 1e-15, "{fitted:e}");
        assert!((a - 250e-12).abs() < 1e-15, "{a:e}");
        assert!(fit_pushout(&points[..2], tm).is_err());
    }

    #[test]
    fn brackets_stay_inside_the_stimulus() {
        let layout = Layout {
            clock_ramp: 2.5e-9,
            data_ramp: [2.5e-9, 2.5e-9],
            t_init: 0.0,
            t_fall: 0.0,
            t_edge: 10e-9,
            t_stop: 13e-9,
            s_far: 4.75e-9,
            h_far: 5e-9,
            t_step: 2e-12,
        };
        for widen in 0..3 {
            let (setup, hold) = brackets(&layout, widen);
            assert!(setup[0] < setup[1] && hold[0] < hold[1]);
            assert!(setup[1] <= layout.s_far - 2.5e-9 + 1e-18);
            assert!(hold[0] >= 2.5e-9 - layout.s_far);
        }
    }

    /// s + tcq of the log law tcq = 250 ps - tau ln((s - tm)/1 ps), least at tm + tau,
    /// in picoseconds
    fn log_law_dq(s: f64, tm: f64, tau: f64) -> f64 {
        s + 250.0 - tau * (s - tm).ln()
    }

    /// Vertex errors, in ps, of seeded draws of the bench's points: three the search
    /// gathered near its best point, which lies up to 0.5 ps off the least, and the stencil
    /// either side, each with uniform noise of up to `noise` ps.
    fn vertex_errors(tau: f64, noise: f64, draws: usize) -> Vec<f64> {
        let tm = 30.0;
        let stencil = SearchLimits::default().stencil / 1e-12;
        let mut random = crate::characterise::nldm::Seeded::new(7);
        (0..draws)
            .map(|_| {
                let best = tm + tau + (random.unit() - 0.5);
                let points: Vec<(f64, f64)> = [-2.0 * stencil, -stencil, -0.1, 0.0, 0.05, stencil, 2.0 * stencil]
                    .iter()
                    .map(|d| (best + d, log_law_dq(best + d, tm, tau) + 2.0 * noise * (random.unit() - 0.5)))
                    .collect();
                (parabola_vertex(&points).unwrap().0 - (tm + tau)).abs()
            })
            .collect()
    }

    #[test]
    fn the_vertex_of_a_noisy_bracket_lies_near_the_least_point() {
        // with 0.1 ps of noise, 95 % of the vertices lie within 0.5 ps and all within 1 ps
        let errors = vertex_errors(10.0, 0.1, 200);
        let within = errors.iter().filter(|e| **e < 0.5).count();
        assert!(within >= 190, "{within} of 200 within 0.5 ps");
        assert!(errors.iter().all(|e| *e < 1.0), "{errors:?}");
        // at the bench's repeatability of 0.02 ps every vertex lies within 0.5 ps, for a
        // fast and a slow pushout
        for tau in [5.0, 10.0, 15.0] {
            let worst = vertex_errors(tau, 0.02, 200).into_iter().fold(0.0, f64::max);
            assert!(worst < 0.5, "tau {tau} ps: worst vertex {worst} ps from the least point");
        }
    }

    #[test]
    fn the_vertex_of_exact_points_is_exact() {
        let points = [(1.0, 4.0 + 0.5), (2.0, 4.0 + 0.0), (4.5, 4.0 + 0.5 * 6.25 / 1.0 * 0.32)];
        // y = 4 + 0.5 (x - 2)^2 through the first two, and a third on the same curve
        let curve = |x: f64| 4.0 + 0.5 * (x - 2.0) * (x - 2.0);
        let exact: Vec<(f64, f64)> = [1.0, 2.5, 3.0, 4.5].iter().map(|&x| (x, curve(x))).collect();
        let (x, y) = parabola_vertex(&exact).unwrap();
        assert!((x - 2.0).abs() < 1e-9 && (y - 4.0).abs() < 1e-9, "{x} {y}");
        assert!(parabola_vertex(&points[..2]).is_err(), "two points are too few");
    }

    #[test]
    fn a_vertex_that_is_no_least_point_fails() {
        // opens downward
        assert!(parabola_vertex(&[(0.0, 0.0), (1.0, 1.0), (2.0, 0.0)]).is_err());
        // least point outside the points' span
        assert!(parabola_vertex(&[(3.0, 1.0), (4.0, 4.0), (5.0, 9.0)]).is_err());
        // all at one place
        assert!(parabola_vertex(&[(1.0, 1.0), (1.0, 1.0), (1.0, 1.0)]).is_err());
    }

    fn flop() -> Subckt {
        Subckt {
            name: "sky130_fd_sc_hd__dfxtp_1".into(),
            ports: ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"].iter().map(|p| p.to_string()).collect(),
            text: ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n".into(),
        }
    }

    #[test]
    fn pairs_of_one_clock_slew_share_the_reference_run() {
        let setting = crate::characterise::testing::setting(50.0, 50.0);
        let limits = SearchLimits::default();
        let mut measured = super::search::Predicted::about(40e-12, -20e-12, 4e-12);
        measured.reference = Some(201.5e-12);
        let pairs = [
            Pair::wide(10e-12, 10e-12),
            Pair::wide(10e-12, 30e-12),
            Pair::wide(70e-12, 10e-12),
            Pair { clock_slew: 70e-12, data_slew: 30e-12, edges: vec![(Edge::Rise, Some(measured)), (Edge::Fall, None)] },
        ];
        let text = pairs_deck(&setting, &flop(), &pairs, &limits, 0, None).unwrap().text;
        // one run for each D edge at each clock slew: both edges of the first and third pair
        assert_eq!(text.matches("let const.rq").count(), 4, "{text}");
        for slot in 0..4 {
            assert!(text.contains(&format!("let rq{slot} = 0")) && text.contains(&format!("let const.rq{slot} = dly")), "slot {slot}");
        }
        // the second pair takes both from the first, the fourth its rise from the measured
        // pair and its fall from the third
        assert!(text.contains("let const.tcq0 = rq0\necho \"eptick ref edge=rise shared=1 was=$&ro0"), "{text}");
        assert!(text.contains("let const.tcq0 = rq1\necho \"eptick ref edge=fall shared=1 was=$&ro1"), "{text}");
        assert!(text.contains(&format!("let const.tcq0 = {}\necho \"eptick ref edge=rise shared=1 dly", num(201.5e-12))), "{text}");
        assert!(text.contains("let const.tcq0 = rq3\necho \"eptick ref edge=fall shared=1 was=$&ro3"), "{text}");
    }

    #[test]
    fn a_shared_reference_that_did_not_capture_fails_the_edge() {
        let record = |line: &str| crate::spice::parse_output(&format!("{line}\neptick done\n")).unwrap().into_iter().next().unwrap();
        for (line, fails) in [("eptick ref edge=rise shared=1 was=2 dly=-1", true), ("eptick ref edge=rise out=3 dly=-1", true)] {
            let records = vec![record(line)];
            let result = read_edge(&records, Edge::Rise, 10e-12, 10e-12, &SearchLimits::default()).unwrap();
            assert_eq!(result.is_err_and(|f| f == EdgeFailure::Reference), fails, "{line}");
        }
        // a garbled outcome is an error of the deck, not a failed search
        let records = vec![record("eptick ref edge=rise shared=1 was=x dly=2e-10")];
        assert!(read_edge(&records, Edge::Rise, 10e-12, 10e-12, &SearchLimits::default()).is_err());
    }

    #[test]
    fn a_fit_offset_is_held_to_the_echo_precision() {
        // the default job's pair at (306.6 ps, 573.6 ps): 262.415 ps less 261.164 ps is
        // 1.251 ps as echoed, where the deck stepped exactly 1.25 ps
        assert!(offset_agrees(2.62415e-10, 2.61164e-10, 1.25));
        assert!(offset_agrees(2.61164e-10, 2.62415e-10, -1.25));
        // a point a hundredth of a picosecond off is not the stencil's, in either direction
        assert!(!offset_agrees(2.62425e-10, 2.61164e-10, 1.25));
        assert!(!offset_agrees(2.62405e-10, 2.61164e-10, 1.25));
        // below 100 ps the echo keeps 0.0001 ps, and the bound tightens with it
        assert!(offset_agrees(4.5783e-11, 4.4533e-11, 1.25));
        assert!(!offset_agrees(4.5788e-11, 4.4533e-11, 1.25));
    }
}
