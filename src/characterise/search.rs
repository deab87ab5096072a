//! Pieces the flip-flop and latch benches share: the text of a bench deck, the search
//! limits, the replay of a bisection from its echoed steps, the contour tracer's fragment and
//! the searches at single contour points.

use super::ramp::Edge;
use super::Setting;
use crate::netlist::{self, Subckt};
use crate::spice::{self, num, Record};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// The text of a sequential bench deck: the header every deck shares, the instance with its
/// pins on lower-case nodes, the searches, and the bench's own timing parameters.
pub(crate) fn bench_text(
    setting: &Setting,
    subckt: &Subckt,
    template: &str,
    title: &str,
    pins: &[&str],
    searches: String,
    values: &[(&str, f64)],
) -> Result<String> {
    let conditions = &setting.conditions;
    let instance = subckt.instance("x1", |port| {
        netlist::supply_node(port).or_else(|| pins.iter().find(|p| **p == port).map(|p| p.to_lowercase()))
    })?;
    let mut params: std::collections::BTreeMap<String, String> = std::collections::BTreeMap::new();
    params.insert("title".into(), title.to_string());
    params.insert("models".into(), setting.models.display().to_string());
    params.insert("section".into(), setting.section.clone());
    params.insert("subckt".into(), subckt.text.clone());
    params.insert("temp".into(), crate::spice::num(conditions.nom_temperature));
    params.insert("vdd".into(), crate::spice::num(conditions.nom_voltage));
    params.insert("instance".into(), instance);
    params.insert("searches".into(), searches);
    for (key, value) in values {
        params.insert(key.to_string(), crate::spice::num(*value));
    }
    crate::spice::guard_tran(&crate::spice::render(crate::spice::template(template)?, &params)?)
}

/// Search limits, all fixed by the job so the deck text fixes the result.
#[derive(Debug, Clone)]
pub struct SearchLimits {
    pub resolution: f64,
    pub max_steps: usize,
    /// transients of the least D-to-Q search, and how many of them are golden-section steps
    pub min_steps: usize,
    pub golden_steps: usize,
    pub golden_low: f64,
    pub golden_high: f64,
    /// least pushout allowed in the hold search, as a share of tcq0 and in seconds
    pub floor_share: f64,
    pub floor_least: f64,
    /// step of the four points run either side of the least D-to-Q point for the parabola
    pub stencil: f64,
}

/// The hold search passes a run whose clock-to-Q is pushed out by no more than the larger of
/// the pushout found at setup and 2.5 % of tcq0 (at least 1 ps), which is half the arc
/// bound. The floor is there because D's return edge couples about a picosecond into Q, and
/// a smaller limit would read that as a failed hold.
impl Default for SearchLimits {
    fn default() -> Self {
        SearchLimits {
            resolution: 0.25e-12,
            max_steps: 16,
            min_steps: 8,
            golden_steps: 5,
            golden_low: 0.5e-12,
            golden_high: 200e-12,
            floor_share: 0.025,
            floor_least: 1e-12,
            stencil: 1.25e-12,
        }
    }
}

/// Contour tracing after the searches of each edge, in the same deck.
#[derive(Debug, Clone)]
pub struct TraceLimits {
    pub max_points: usize,
    pub least_width: f64,
    /// how far the ends lie from the independent values: ps plus a share of the two ramps
    pub span_base: f64,
    pub span_ramp_share: f64,
    /// the first step in hold, as a share of the span
    pub first_step_share: f64,
}

impl Default for TraceLimits {
    fn default() -> Self {
        TraceLimits { max_points: 12, least_width: 2e-12, span_base: 150e-12, span_ramp_share: 0.25, first_step_share: 1.0 / 6.0 }
    }
}

impl TraceLimits {
    pub fn span_of(&self, clock_ramp: f64, data_ramp: f64) -> f64 {
        self.span_base + self.span_ramp_share * (clock_ramp + data_ramp)
    }
}

/// The tracer for one edge, run after that edge's searches in the same deck, for either
/// bench: the bench gives the outcome fragment, the pass expression and the figure that
/// expression holds against its limit, as its distance above the limit.
#[allow(clippy::too_many_arguments)]
pub(crate) fn contour_fragment(
    edge: Edge,
    measure: &str,
    pass: &str,
    signed: &str,
    span: f64,
    trace: &TraceLimits,
    limits: &SearchLimits,
    t_step: f64,
    t_stop: f64,
) -> Result<String> {
    let mut contour: BTreeMap<String, String> = BTreeMap::new();
    contour.insert("edge".into(), edge.name().into());
    contour.insert("max_points".into(), trace.max_points.to_string());
    let point = Bisection {
        what: "one contour point",
        kind: "ctr",
        edge: edge.name(),
        var: "at",
        measure,
        after: "",
        pass,
        fields: "vary=$&vary fixed=$&fixed dly=$&dly",
        result: "pok",
        guard: "cok ne 0",
        predicted: None,
        wide: [0.0, 0.0],
        t_step,
        t_stop,
        signed: Some(("out eq 1", signed)),
    };
    // the varied coordinate is s on the setup branch and h on the hold branch
    let apply = "if vary eq 1\n  let const.cs = st\n  let const.ch = fixed\nelse\n  let const.cs = fixed\n  let const.ch = st\nend\nalterparam s = $&cs\nalterparam h = $&ch";
    let brackets = ["lo", "hi", "wlo", "whi"].map(String::from);
    contour.insert("point_search".into(), bisection_text(&point, apply, &brackets, limits)?);
    for (key, value) in [
        ("span", span),
        ("first_step", span * trace.first_step_share),
        ("least_width", trace.least_width),
    ] {
        contour.insert(key.into(), num(value));
    }
    spice::render(spice::template("flop_contour")?, &contour)
}

/// A direct search at one unseen contour point: one coordinate held, the other bisected.
#[derive(Debug, Clone)]
pub struct PointSearch {
    pub id: usize,
    pub edge: Edge,
    /// true: setup is bisected at a held hold; false: hold at a held setup
    pub vary_setup: bool,
    pub fixed: f64,
    pub bracket: [f64; 2],
    pub wide: [f64; 2],
    pub criterion: f64,
}

/// The point searches of one edge, which follow that edge's reference run in a deck.
pub(crate) fn point_searches(
    searches: &[&PointSearch],
    edge: Edge,
    measure: &str,
    pass: &str,
    limits: &SearchLimits,
    t_step: f64,
    t_stop: f64,
) -> Result<String> {
    let mut body = String::new();
    for search in searches {
        let mut params: BTreeMap<String, String> = BTreeMap::new();
        params.insert("id".into(), search.id.to_string());
        params.insert("edge".into(), edge.name().into());
        params.insert("measure".into(), measure.to_string());
        params.insert("what".into(), if search.vary_setup { "hold".into() } else { "setup".into() });
        params.insert("vary".into(), if search.vary_setup { "1".into() } else { "2".into() });
        params.insert("max_steps".into(), limits.max_steps.to_string());
        params.insert("pass".into(), pass.to_string());
        for (key, value) in [
            ("fixed", search.fixed),
            ("lo", search.bracket[0]),
            ("hi", search.bracket[1]),
            ("wide_lo", search.wide[0]),
            ("wide_hi", search.wide[1]),
            ("criterion", search.criterion),
            ("resolution", limits.resolution),
            ("t_step", t_step),
            ("t_stop", t_stop),
        ] {
            params.insert(key.into(), num(value));
        }
        body.push_str(&spice::render(spice::template("flop_point_search")?, &params)?);
    }
    Ok(body)
}

/// Widenings of a bisection's bracket; four times each, they take an 8 ps bracket past 30 ns.
pub const MAX_WIDENINGS: usize = 6;

impl SearchLimits {
    /// Every transient a bisection may run: its halvings and one end for each bracket.
    pub fn max_transients(&self) -> usize {
        (self.max_steps + 1) * (MAX_WIDENINGS + 1)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Found(f64),
    EndsAgree,
    OutOfSteps,
}

/// Check a bisection from its steps and its result line. Each step echoes the deck's own
/// pass decision, which must agree with the replay's, except where the echoed value lies
/// within rounding of its limit and the deck, which compared in full precision, decides.
/// A search is found only where the deck says so and its final bracket is a failing step
/// and a passing step no further apart than the resolution; the result is the passing end.
pub fn search_verdict(
    steps: &[&Record],
    result: &Record,
    variable: &str,
    pass: impl Fn(&Record) -> Result<bool>,
    near: impl Fn(&Record) -> Result<bool>,
    limits: &SearchLimits,
) -> Result<Verdict> {
    let mut judged = Vec::with_capacity(steps.len());
    for step in steps {
        let value = step.value(variable)?;
        let deck = step.flag("pass")?;
        let ours = pass(step)?;
        if ours != deck && !near(step)? {
            bail!("search step {variable}={value:e}: the deck took it as {} and its echoed values as {}", word(deck), word(ours));
        }
        judged.push((value, deck));
    }
    if steps.len() > limits.max_transients() {
        bail!("a search ran {} transients, more than its limit of {}", steps.len(), limits.max_transients());
    }
    if result.value("steps")? as usize != steps.len() {
        bail!("a search result counts {} steps where {} were echoed", result.text("steps")?, steps.len());
    }
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-5 * a.abs().max(b.abs()) + 1e-18;
    if result.flag("ok")? {
        let (lo, hi) = (result.value("lo")?, result.value("hi")?);
        if !judged.iter().any(|&(v, p)| !p && same(v, lo)) || !judged.iter().any(|&(v, p)| p && same(v, hi)) {
            bail!("a search result [{lo:e}, {hi:e}] is not a failing and a passing step of its own");
        }
        if hi - lo > limits.resolution * (1.0 + 1e-5) || hi < lo {
            bail!("a search result [{lo:e}, {hi:e}] is wider than the resolution");
        }
        return Ok(Verdict::Found(hi));
    }
    let passed = judged.iter().any(|&(_, p)| p);
    let failed = judged.iter().any(|&(_, p)| !p);
    Ok(if passed && failed { Verdict::OutOfSteps } else { Verdict::EndsAgree })
}

fn word(pass: bool) -> &'static str {
    if pass {
        "a pass"
    } else {
        "a fail"
    }
}

/// Brackets predicted for one D edge's searches at a slew pair from the pairs measured
/// around it: the capture boundary (the latch: its setup) and the hold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Predicted {
    pub setup: [f64; 2],
    pub hold: [f64; 2],
    /// a flip-flop's least D-to-Q point, as its distance above the capture boundary
    pub least: Option<f64>,
    /// a flip-flop's reference clock-to-Q, measured at a pair of the same clock slew
    pub reference: Option<f64>,
}

impl Predicted {
    /// A bracket of half-width `margin` about each predicted value.
    pub fn about(setup: f64, hold: f64, margin: f64) -> Predicted {
        Predicted { setup: [setup - margin, setup + margin], hold: [hold - margin, hold + margin], least: None, reference: None }
    }
}

/// One slew pair of a constraint deck, with the D edges it searches.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub clock_slew: f64,
    pub data_slew: f64,
    pub edges: Vec<(Edge, Option<Predicted>)>,
}

impl Pair {
    /// Both D edges from the wide brackets.
    pub fn wide(clock_slew: f64, data_slew: f64) -> Pair {
        Pair { clock_slew, data_slew, edges: vec![(Edge::Rise, None), (Edge::Fall, None)] }
    }
}

/// The title and the name of a deck of one slew pair or of several; `clock` names the
/// clock pin's slew ("clock" or "gate").
pub(crate) fn pair_deck_names(cell: &str, what: &str, clock: &str, pairs: &[Pair]) -> Result<(String, String)> {
    let first = pairs.first().ok_or_else(|| anyhow!("a constraint deck needs a slew pair"))?;
    let (c, d) = (first.clock_slew, first.data_slew);
    Ok(if pairs.len() == 1 {
        (format!("{cell} {what}, {clock} slew {}, data slew {}", num(c), num(d)), format!("{cell} {what} {:.0}p/{:.0}p", c * 1e12, d * 1e12))
    } else {
        let n = pairs.len();
        (
            format!("{cell} {what}, {n} slew pairs from {clock} slew {}, data slew {}", num(c), num(d)),
            format!("{cell} {what} {n} pairs from {:.0}p/{:.0}p", c * 1e12, d * 1e12),
        )
    })
}

/// The lines of one slew pair in a deck of several: from its `pair` line to the next.
pub fn pair_records(records: &[Record], id: usize) -> Result<Vec<Record>> {
    let start = records
        .iter()
        .position(|r| r.kind == "pair" && r.fields.get("id").map(String::as_str) == Some(&id.to_string()))
        .ok_or_else(|| anyhow!("no lines of slew pair {id} in the deck"))?;
    Ok(records[start + 1..].iter().take_while(|r| r.kind != "pair").cloned().collect())
}

/// One bisection of a bench, rendered from templates/bisect.sp.
pub(crate) struct Bisection<'a> {
    pub what: &'a str,
    pub kind: &'a str,
    /// echoed with each step: the D edge, or another label of the search
    pub edge: &'a str,
    /// the parameter bisected, s or h, or the name echoed for the bisected value
    pub var: &'a str,
    pub measure: &'a str,
    /// control lines after each measurement, before the pass test
    pub after: &'a str,
    pub pass: &'a str,
    /// further fields echoed with each step
    pub fields: &'a str,
    /// the variable that holds whether the search closed
    pub result: &'a str,
    /// the search runs only where this holds
    pub guard: &'a str,
    pub predicted: Option<[f64; 2]>,
    pub wide: [f64; 2],
    pub t_step: f64,
    pub t_stop: f64,
    /// where the pass test is a continuous figure against a limit: the condition under which
    /// a step gives that figure, and its distance from the limit (above zero fails, at or
    /// below zero passes), so that steps inside a bracket can be placed by false position
    pub signed: Option<(&'a str, &'a str)>,
}

/// Steps by false position, for searches whose pass test is a continuous figure against a
/// limit, such as clock-to-Q against the hold limit. Near the boundary that figure is
/// smooth in the searched time, so a secant step lands within a fraction of the
/// resolution where a halving would take two or three more transients.
fn false_position(valid: &str, signed: &str, resolution: f64) -> BTreeMap<&'static str, String> {
    let (near, off) = (num(0.95 * resolution), num(0.45 * resolution));
    let mut parts = BTreeMap::new();
    parts.insert(
        "interpolation_note",
        "\n* Inside a bracket whose two ends give the figure the pass test limits, each step goes to\n\
         * the secant root, moved 0.45 of the resolution away from the last step's side, or to\n\
         * 0.95 of the resolution from an end where the root lies that close to it, which closes\n\
         * the bracket. An end kept twice running has its figure halved (the Illinois rule), and\n\
         * a step that lands on the side it was not aimed at without halving the bracket is\n\
         * followed by a plain halving."
            .to_string(),
    );
    parts.insert("start", "let const.vlo = 0\nlet const.vhi = 0\nlet const.bis = 0\nlet const.lastp = 0\nlet const.ip = 0".into());
    parts.insert(
        "choose",
        format!(
            "    let const.ip = 0\n    let const.wb = hi - lo\n    if (vlo ne 0) and (vhi ne 0) and (bis eq 0) and (flo gt fhi)\n      let const.ip = 1\n      \
             let const.sx = lo + flo*(hi - lo)/(flo - fhi)\n      let const.want = 1 - lastp\n      let const.st = sx + {off}\n      if lastp ne 0\n        \
             let const.st = sx - {off}\n      end\n      if hi - sx le {near}\n        let const.want = 0\n        let const.st = hi - {near}\n      end\n      \
             if sx - lo le {near}\n        let const.want = 1\n        let const.st = lo + {near}\n      end\n    end"
        ),
    );
    parts.insert("value", format!("    let const.fv = {signed}\n    let const.fval = {valid}"));
    parts.insert("keep_pass", "      let const.fhi = fv\n      let const.vhi = fval".into());
    parts.insert("keep_fail", "      let const.flo = fv\n      let const.vlo = fval".into());
    parts.insert("forget_pass", "      let const.vhi = 0".into());
    parts.insert("forget_fail", "      let const.vlo = 0".into());
    parts.insert(
        "judge",
        "    let const.bis = 0\n    if (ip ne 0) and (pass ne want) and (hi - lo gt 0.5*wb)\n      let const.bis = 1\n    end\n    \
         if (ip ne 0) and (pass eq lastp)\n      if pass ne 0\n        let const.flo = flo/2\n      else\n        let const.fhi = fhi/2\n      end\n    end\n    \
         let const.lastp = pass"
            .into(),
    );
    parts
}

/// The false-position lines' names, empty for a plain bisection.
const FALSE_POSITION_PARTS: [&str; 9] = ["interpolation_note", "start", "choose", "value", "keep_pass", "keep_fail", "forget_pass", "forget_fail", "judge"];

pub(crate) fn bisection(b: &Bisection, limits: &SearchLimits) -> Result<String> {
    // a predicted bracket stays inside the wide one, which keeps the stimulus in order
    let predicted = b.predicted.map(|p| [p[0].max(b.wide[0]), p[1].min(b.wide[1])]).filter(|p| p[0] < p[1]);
    let first = predicted.unwrap_or(b.wide);
    let apply = format!("alterparam {} = $&st", b.var);
    let brackets = [num(first[0]), num(first[1]), num(b.wide[0]), num(b.wide[1])];
    bisection_text(b, &apply, &brackets, limits)
}

/// The bisection with its brackets as deck expressions (numbers, or variables the deck set
/// before it) and `apply` as the lines that set the circuit to the step `st`.
pub(crate) fn bisection_text(b: &Bisection, apply: &str, brackets: &[String; 4], limits: &SearchLimits) -> Result<String> {
    let mut params: BTreeMap<String, String> = BTreeMap::new();
    for (key, value) in [
        ("what", b.what),
        ("kind", b.kind),
        ("edge", b.edge),
        ("var", b.var),
        ("apply", apply),
        ("measure", b.measure),
        ("after", b.after),
        ("pass", b.pass),
        ("fields", b.fields),
        ("result", b.result),
        ("guard", b.guard),
    ] {
        params.insert(key.into(), value.to_string());
    }
    params.insert("max_steps".into(), limits.max_steps.to_string());
    params.insert("max_widenings".into(), MAX_WIDENINGS.to_string());
    for (key, value) in ["lo", "hi", "wide_lo", "wide_hi"].iter().zip(brackets) {
        params.insert(key.to_string(), value.clone());
    }
    for (key, value) in [("resolution", limits.resolution), ("t_step", b.t_step), ("t_stop", b.t_stop)] {
        params.insert(key.into(), num(value));
    }
    let parts = b.signed.map(|(valid, signed)| false_position(valid, signed, limits.resolution)).unwrap_or_default();
    for key in FALSE_POSITION_PARTS {
        params.insert(key.into(), parts.get(key).cloned().unwrap_or_default());
    }
    let text = spice::render(spice::template("bisect")?, &params)?;
    // a plain bisection leaves its false-position lines empty
    Ok(text.lines().filter(|line| !line.trim().is_empty()).collect::<Vec<_>>().join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn step(s: f64, pass: bool, end: bool) -> Record {
        let mut fields = BTreeMap::new();
        fields.insert("s".to_string(), format!("{s:e}"));
        fields.insert("out".to_string(), if pass { "1" } else { "2" }.to_string());
        fields.insert("pass".to_string(), if pass { "1" } else { "0" }.to_string());
        fields.insert("end".to_string(), if end { "1" } else { "0" }.to_string());
        Record { kind: "tm".into(), fields }
    }

    fn result(ok: bool, lo: f64, hi: f64, steps: usize) -> Record {
        let fields = [("ok", if ok { "1".to_string() } else { "0".to_string() }), ("lo", format!("{lo:e}")), ("hi", format!("{hi:e}")), ("steps", steps.to_string())];
        Record { kind: "tmresult".into(), fields: fields.into_iter().map(|(k, v)| (k.to_string(), v)).collect() }
    }

    /// The steps templates/bisect.sp takes on a boundary at `edge`, with its result line.
    fn bisection(first: [f64; 2], wide: [f64; 2], edge: f64, max_steps: usize) -> (Vec<Record>, Record) {
        let resolution = SearchLimits::default().resolution;
        let (mut lo, mut hi) = (first[0], first[1]);
        let (mut klo, mut khi, mut dead) = (false, false, false);
        let (mut width, mut widenings) = (hi - lo, 0);
        let mut steps = Vec::new();
        loop {
            let mut m = 0;
            while hi - lo > resolution && m < max_steps {
                let st = (lo + hi) / 2.0;
                steps.push(step(st, st >= edge, false));
                if st >= edge {
                    hi = st;
                    khi = true;
                } else {
                    lo = st;
                    klo = true;
                }
                m += 1;
            }
            if hi - lo > resolution || (klo && khi) {
                break;
            }
            let st = if klo { hi } else { lo };
            let pass = st >= edge;
            steps.push(step(st, pass, true));
            match (klo, pass) {
                (false, false) => klo = true,
                (true, true) => khi = true,
                (false, true) if lo > wide[0] && widenings < MAX_WIDENINGS => {
                    hi = lo;
                    khi = true;
                    width *= 4.0;
                    lo = (hi - width).max(wide[0]);
                    widenings += 1;
                }
                (true, false) if hi < wide[1] && widenings < MAX_WIDENINGS => {
                    lo = hi;
                    klo = true;
                    width *= 4.0;
                    hi = (lo + width).min(wide[1]);
                    widenings += 1;
                }
                _ => dead = true,
            }
            if dead || (klo && khi && hi - lo <= resolution) {
                break;
            }
        }
        let ok = klo && khi && hi - lo <= resolution;
        let count = steps.len();
        (steps, result(ok, lo, hi, count))
    }

    fn verdict(steps: &[Record], result: &Record) -> Result<Verdict> {
        let refs: Vec<&Record> = steps.iter().collect();
        search_verdict(&refs, result, "s", |r| Ok(r.outcome()? == spice::Outcome::Captured), |_| Ok(false), &SearchLimits::default())
    }

    const WIDE: [f64; 2] = [-100e-12, 500e-12];

    #[test]
    fn a_predicted_bracket_that_holds_the_boundary_runs_no_end() {
        // 8 ps bracket about 41.3 ps: 5 halvings to 0.25 ps, on both sides of it
        let (steps, result) = bisection([37e-12, 45e-12], WIDE, 41.3e-12, 16);
        assert_eq!(steps.len(), 5);
        assert!(steps.iter().all(|s| s.fields["end"] == "0"));
        assert_eq!(verdict(&steps, &result).unwrap(), Verdict::Found(41.5e-12));
    }

    #[test]
    fn a_boundary_outside_the_predicted_bracket_widens_it_on_its_own_side() {
        // below: every halving passes, the low end passes too, and [5, 37] ps is halved
        let (steps, result) = bisection([37e-12, 45e-12], WIDE, 20.1e-12, 16);
        assert!(steps.iter().filter(|s| s.fields["end"] == "1").count() >= 1);
        match verdict(&steps, &result).unwrap() {
            Verdict::Found(value) => assert!(value >= 20.1e-12 && value - 20.1e-12 <= 0.25e-12, "{value:e}"),
            other => panic!("{other:?}"),
        }
        // above
        let (steps, result) = bisection([37e-12, 45e-12], WIDE, 61.7e-12, 16);
        match verdict(&steps, &result).unwrap() {
            Verdict::Found(value) => assert!(value >= 61.7e-12 && value - 61.7e-12 <= 0.25e-12, "{value:e}"),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn a_boundary_outside_the_wide_bracket_ends_unresolved() {
        let (steps, result) = bisection([37e-12, 45e-12], WIDE, 600e-12, 16);
        assert_eq!(verdict(&steps, &result).unwrap(), Verdict::EndsAgree);
        let (steps, result) = bisection(WIDE, WIDE, -200e-12, 16);
        assert_eq!(verdict(&steps, &result).unwrap(), Verdict::EndsAgree);
    }

    #[test]
    fn a_search_one_step_short_of_closing_is_out_of_steps() {
        // 600 ps needs 12 halvings to reach 0.25 ps; 11 leave it open
        let (steps, result) = bisection(WIDE, WIDE, 123.4e-12, 12);
        assert!(matches!(verdict(&steps, &result).unwrap(), Verdict::Found(_)));
        let (steps, result) = bisection(WIDE, WIDE, 123.4e-12, 11);
        assert_eq!(verdict(&steps, &result).unwrap(), Verdict::OutOfSteps);
    }

    #[test]
    fn a_search_past_its_transient_limit_is_an_error() {
        let limit = SearchLimits::default().max_transients();
        let steps: Vec<Record> = (0..=limit).map(|k| step(k as f64 * 1e-12, k > limit / 2, false)).collect();
        let result = result(false, 0.0, 1e-12, limit + 1);
        assert!(verdict(&steps, &result).unwrap_err().to_string().contains("more than its limit"));
        assert!(verdict(&steps[..limit], &super::tests::result(false, 0.0, 1e-12, limit)).is_ok());
    }

    #[test]
    fn a_deck_decision_against_its_echoed_values_is_an_error() {
        let (mut steps, result) = bisection([37e-12, 45e-12], WIDE, 41.3e-12, 16);
        let failing = steps.iter().position(|s| s.fields["pass"] == "0").unwrap();
        steps[failing].fields.insert("pass".into(), "1".into());
        assert!(verdict(&steps, &result).unwrap_err().to_string().contains("the deck took it as a pass"));
    }

    #[test]
    fn a_step_within_rounding_of_its_limit_follows_the_deck() {
        // the deck took 41 ps as a pass from its full-precision values; the echoed ones
        // read as a fail
        let (mut steps, result) = bisection([37e-12, 45e-12], WIDE, 41.0e-12, 16);
        let at = steps.iter().position(|s| s.value("s").unwrap() == 41e-12).unwrap();
        steps[at].fields.insert("out".into(), "2".into());
        let refs: Vec<&Record> = steps.iter().collect();
        let pass = |r: &Record| Ok(r.outcome()? == spice::Outcome::Captured);
        let limits = SearchLimits::default();
        assert!(search_verdict(&refs, &result, "s", pass, |_| Ok(false), &limits).is_err());
        let near = |r: &Record| Ok(r.value("s")? == 41e-12);
        assert_eq!(search_verdict(&refs, &result, "s", pass, near, &limits).unwrap(), Verdict::Found(41e-12));
    }

    #[test]
    fn a_result_that_is_not_its_own_closed_bracket_is_an_error() {
        let (steps, good) = bisection([37e-12, 45e-12], WIDE, 41.3e-12, 16);
        let lo = good.value("lo").unwrap();
        let hi = good.value("hi").unwrap();
        for (bad, says) in [
            (result(true, lo - 0.1e-12, hi, steps.len()), "not a failing and a passing step"),
            (result(true, lo, hi + 0.1e-12, steps.len()), "not a failing and a passing step"),
            (result(true, hi, lo, steps.len()), "not a failing and a passing step"),
            (result(true, lo, hi, steps.len() + 1), "counts"),
        ] {
            let error = verdict(&steps, &bad).unwrap_err().to_string();
            assert!(error.contains(says), "{says:?} not in {error}");
        }
        // two steps 0.5 ps apart are no result at a 0.25 ps resolution
        let wide = vec![step(40e-12, false, false), step(40.5e-12, true, false)];
        assert!(verdict(&wide, &result(true, 40e-12, 40.5e-12, 2)).unwrap_err().to_string().contains("wider than the resolution"));
        // a garbled pass field
        let mut garbled = steps.clone();
        garbled[0].fields.insert("pass".into(), "yes".into());
        assert!(verdict(&garbled, &good).is_err());
        garbled[0].fields.remove("pass");
        assert!(verdict(&garbled, &good).is_err());
    }

    #[test]
    fn pair_records_take_the_lines_up_to_the_next_pair() {
        let line = |kind: &str, id: &str| Record { kind: kind.into(), fields: [("id".to_string(), id.to_string())].into_iter().collect() };
        let records = vec![line("pair", "0"), line("ref", "a"), line("pair", "1"), line("ref", "b"), line("tm", "c")];
        assert_eq!(pair_records(&records, 0).unwrap().len(), 1);
        assert_eq!(pair_records(&records, 1).unwrap().len(), 2);
        assert!(pair_records(&records, 2).is_err());
    }

    fn rendered(predicted: Option<[f64; 2]>) -> String {
        let b = Bisection {
            what: "capture boundary",
            kind: "tm",
            edge: "rise",
            var: "s",
            measure: "* measure",
            after: "",
            pass: "out eq 1",
            fields: "",
            result: "ok",
            guard: "1",
            predicted,
            wide: [-100e-12, 500e-12],
            t_step: 1e-12,
            t_stop: 1e-9,
            signed: None,
        };
        super::bisection(&b, &SearchLimits::default()).unwrap()
    }

    #[test]
    fn a_predicted_bracket_stays_inside_the_wide_one() {
        let text = rendered(Some([400e-12, 600e-12]));
        assert!(text.contains(&format!("let const.lo = {}", num(400e-12))) && text.contains(&format!("let const.hi = {}", num(500e-12))), "{text}");
        // one wholly outside starts from the wide bracket
        let text = rendered(Some([-300e-12, -200e-12]));
        assert!(text.contains(&format!("let const.lo = {}", num(-100e-12))) && text.contains(&format!("let const.hi = {}", num(500e-12))), "{text}");
        assert_eq!(rendered(None), text);
        assert!(text.contains(&format!("grown lt {MAX_WIDENINGS}")) && !text.contains("{{"));
    }

    /// A search on a stand-in figure with no circuit behind it: clock-to-Q pushed out as
    /// a / (st - s0) above tcq0, and no capture at or below s0. The limit is tcq0 + c, so
    /// the boundary lies at s0 + a / c.
    fn stand_in_search(first: [f64; 2], s0: f64, a: f64, c: f64, signed: bool) -> (Vec<Record>, Record) {
        let measure = format!("let out = 2\nlet dly = -1\nif st gt {s0}\n  let out = 1\n  let dly = tcq0 + {a}/(st - {s0})\nend", s0 = num(s0), a = num(a * 1e-24));
        let b = Bisection {
            what: "stand-in",
            kind: "hold",
            edge: "rise",
            var: "h",
            measure: &measure,
            after: "",
            pass: "(out eq 1) and (dly le limit)",
            fields: "dly=$&dly",
            result: "hok",
            guard: "1",
            predicted: Some(first),
            wide: [-300e-12, 300e-12],
            t_step: 1e-11,
            t_stop: 1e-10,
            signed: signed.then_some(("out eq 1", "dly - limit")),
        };
        let search = super::bisection(&b, &SearchLimits::default()).unwrap();
        let state: String = ["n", "st", "pass", "lo", "hi", "klo", "khi", "width", "dead", "grown", "m", "k", "busy", "hok", "flo", "fhi", "vlo", "vhi", "fv", "fval", "wb", "sx", "bis", "lastp", "ip", "want"]
            .iter()
            .map(|v| format!("let {v} = 0\n"))
            .collect();
        let deck = format!(
            "* false position on a stand-in figure\nv1 a 0 1\nr1 a 0 1k\n.param h=0\n.control\n{state}let tcq0 = 2e-10\nlet limit = {}\n{search}echo \"eptick done\"\n.endc\n.end\n",
            num(2e-10 + c)
        );
        let records = spice::run_stand_in(&deck, "false-position");
        let steps: Vec<Record> = records.iter().filter(|r| r.kind == "hold").cloned().collect();
        let result = records.iter().find(|r| r.kind == "holdresult").cloned().expect("the search echoes its result");
        (steps, result)
    }

    #[test]
    fn false_position_closes_on_the_same_boundary_in_fewer_steps() {
        let limits = SearchLimits::default();
        // boundaries near the middle, near each end, outside each end of the first bracket,
        // and one where the failing end does not capture
        let cases = [(0.0, 40.0, 10.0), (0.0, 40.0, 6.0), (-6.5, 40.0, 10.0), (-20.0, 40.0, 10.0), (0.0, 100.0, 10.0), (-10.0, 40.0, 10.0)];
        let (mut plain_steps, mut false_steps) = (0, 0);
        for (s0, a, c) in cases {
            let (s0, c) = (s0 * 1e-12, c * 1e-12);
            let boundary = s0 + a * 1e-24 / c;
            let first = [-4e-12, 4e-12];
            for signed in [false, true] {
                let (steps, result) = stand_in_search(first, s0, a, c, signed);
                let refs: Vec<&Record> = steps.iter().collect();
                let pass = |r: &Record| Ok(r.outcome()? == spice::Outcome::Captured && r.value("dly")? <= 2e-10 + c);
                let found = search_verdict(&refs, &result, "h", pass, |_| Ok(false), &limits).unwrap();
                let Verdict::Found(hi) = found else { panic!("{found:?} for boundary {boundary:e}") };
                assert!(hi >= boundary - 1e-16 && hi - boundary <= limits.resolution * 1.001, "{hi:e} against {boundary:e}, false position {signed}");
                if signed {
                    false_steps += steps.len();
                } else {
                    plain_steps += steps.len();
                }
            }
        }
        assert!(false_steps < plain_steps, "false position {false_steps} steps, bisection {plain_steps}");
    }
}
