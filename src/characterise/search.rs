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

/// The hold search compares each run's clock-to-Q with tcq0 plus the pushout found at
/// setup. Where that pushout is below half the arc bound (2.5 % of tcq0, 1 ps at least),
/// the floor takes its place, because D's return edge couples about a picosecond into Q
/// and a smaller limit would read that as a failed hold.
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
/// bench: the bench gives the outcome fragment and the pass expression.
#[allow(clippy::too_many_arguments)]
pub(crate) fn contour_fragment(
    edge: Edge,
    measure: &str,
    pass: &str,
    span: f64,
    trace: &TraceLimits,
    limits: &SearchLimits,
    t_step: f64,
    t_stop: f64,
) -> Result<String> {
    let mut contour: BTreeMap<String, String> = BTreeMap::new();
    contour.insert("edge".into(), edge.name().into());
    contour.insert("measure".into(), measure.to_string());
    contour.insert("max_points".into(), trace.max_points.to_string());
    contour.insert("max_steps".into(), limits.max_steps.to_string());
    contour.insert("pass".into(), pass.to_string());
    for (key, value) in [
        ("span", span),
        ("first_step", span * trace.first_step_share),
        ("least_width", trace.least_width),
        ("resolution", limits.resolution),
        ("t_step", t_step),
        ("t_stop", t_stop),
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

#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Found(f64),
    EndsAgree,
    OutOfSteps,
}

/// Replay a bisection from its steps. Its ends come first, marked `end=1` where the deck
/// can fall back to a wide bracket: a predicted pair whose ends agree, then the wide pair.
/// Unmarked, the first two steps are the ends. The rest are midpoints. The result is the
/// passing end of the final bracket, and only when the bracket closed within the step limit.
pub fn search_verdict(
    steps: &[&Record],
    variable: &str,
    pass: impl Fn(&Record) -> Result<bool>,
    limits: &SearchLimits,
) -> Result<Verdict> {
    search_verdict_near(steps, variable, pass, |_| Ok(false), None, limits)
}

/// A replay whose pass test compares an echoed value with a limit. The deck compares in full
/// precision and echoes six digits, so a step within rounding of the limit is not judged
/// again: the deck's own choice is read from the next midpoint, or for the last step from
/// the passing end the deck reported.
pub fn search_verdict_near(
    steps: &[&Record],
    variable: &str,
    pass: impl Fn(&Record) -> Result<bool>,
    near: impl Fn(&Record) -> Result<bool>,
    final_hi: Option<f64>,
    limits: &SearchLimits,
) -> Result<Verdict> {
    let marked = steps.iter().any(|s| s.fields.contains_key("end"));
    let is_end = |s: &Record| -> Result<bool> { Ok(s.fields.get("end").map(String::as_str) == Some("1")) };
    let ends = if marked {
        let count = steps.iter().take_while(|s| is_end(s).unwrap_or(false)).count();
        if steps[count..].iter().any(|s| is_end(s).unwrap_or(false)) {
            bail!("a search echoed a bracket end after its midpoints");
        }
        count
    } else {
        2.min(steps.len())
    };
    if ends < 2 || ends % 2 != 0 || ends > 4 {
        bail!("a search echoed {ends} bracket ends, where 2 or 4 are expected");
    }
    let differ = |low: &Record, high: &Record| -> Result<bool> { Ok(!pass(low)? && pass(high)?) };
    if ends == 4 && differ(steps[0], steps[1])? {
        bail!("a search widened a bracket whose ends already differed");
    }
    let (low, high) = (steps[ends - 2], steps[ends - 1]);
    if !differ(low, high)? {
        return Ok(Verdict::EndsAgree);
    }
    let mut lo = low.value(variable)?;
    let mut hi = high.value(variable)?;
    let midpoints = &steps[ends..];
    if midpoints.len() > limits.max_steps {
        return Ok(Verdict::OutOfSteps);
    }
    for (k, step) in midpoints.iter().enumerate() {
        let value = step.value(variable)?;
        // the deck echoes six significant digits
        if (value - (lo + hi) / 2.0).abs() > 1e-5 * value.abs().max((hi - lo).abs()) + 1e-18 {
            bail!("search step {variable}={value} is not the midpoint of [{lo}, {hi}]");
        }
        let mut passed = pass(step)?;
        if near(step)? {
            match (midpoints.get(k + 1), final_hi) {
                (Some(next), _) => passed = next.value(variable)? < value,
                (None, Some(end)) => passed = (end - value).abs() <= 1e-5 * value.abs() + 1e-18,
                (None, None) => bail!("search step {variable}={value} lies within rounding of its limit and nothing shows the deck's choice"),
            }
        }
        if passed {
            hi = value;
        } else {
            lo = value;
        }
    }
    if (hi - lo).abs() > limits.resolution {
        return Ok(Verdict::OutOfSteps);
    }
    Ok(Verdict::Found(hi))
}

/// Brackets predicted for one D edge's searches at a slew pair from the pairs measured
/// around it: the capture boundary (the latch: its setup) and the hold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Predicted {
    pub setup: [f64; 2],
    pub hold: [f64; 2],
    /// a flip-flop's least D-to-Q point, as its distance above the capture boundary
    pub least: Option<f64>,
}

impl Predicted {
    /// A bracket of half-width `margin` about each predicted value.
    pub fn about(setup: f64, hold: f64, margin: f64) -> Predicted {
        Predicted { setup: [setup - margin, setup + margin], hold: [hold - margin, hold + margin], least: None }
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
    pub edge: Edge,
    /// the parameter bisected, s or h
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
}

pub(crate) fn bisection(b: &Bisection, limits: &SearchLimits) -> Result<String> {
    let mut params: BTreeMap<String, String> = BTreeMap::new();
    for (key, value) in [
        ("what", b.what),
        ("kind", b.kind),
        ("edge", b.edge.name()),
        ("var", b.var),
        ("measure", b.measure),
        ("after", b.after),
        ("pass", b.pass),
        ("fields", b.fields),
        ("result", b.result),
        ("guard", b.guard),
    ] {
        params.insert(key.into(), value.to_string());
    }
    // a predicted bracket stays inside the wide one, which keeps the stimulus in order
    let predicted = b.predicted.map(|p| [p[0].max(b.wide[0]), p[1].min(b.wide[1])]).filter(|p| p[0] < p[1]);
    let first = predicted.unwrap_or(b.wide);
    params.insert("first_try".into(), if predicted.is_some() { "0" } else { "1" }.into());
    params.insert("max_steps".into(), limits.max_steps.to_string());
    for (key, value) in [
        ("lo", first[0]),
        ("hi", first[1]),
        ("wide_lo", b.wide[0]),
        ("wide_hi", b.wide[1]),
        ("resolution", limits.resolution),
        ("t_step", b.t_step),
        ("t_stop", b.t_stop),
    ] {
        params.insert(key.into(), num(value));
    }
    spice::render(spice::template("bisect")?, &params)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn step(s: f64, pass: bool) -> Record {
        let mut fields = BTreeMap::new();
        fields.insert("s".to_string(), format!("{s:e}"));
        fields.insert("out".to_string(), if pass { "1" } else { "2" }.to_string());
        Record { kind: "tm".into(), fields }
    }

    /// Steps of a true bisection on a boundary at `edge`.
    fn bisection(lo: f64, hi: f64, edge: f64, count: usize) -> Vec<Record> {
        let mut steps = vec![step(lo, lo >= edge), step(hi, hi >= edge)];
        let (mut a, mut b) = (lo, hi);
        for _ in 0..count {
            let m = (a + b) / 2.0;
            steps.push(step(m, m >= edge));
            if m >= edge {
                b = m
            } else {
                a = m
            }
        }
        steps
    }

    fn verdict(steps: &[Record]) -> Verdict {
        let refs: Vec<&Record> = steps.iter().collect();
        search_verdict(&refs, "s", |r| Ok(r.outcome()? == spice::Outcome::Captured), &SearchLimits::default()).unwrap()
    }

    #[test]
    fn a_closed_bisection_gives_its_passing_end() {
        // 4 ps wide bracket, 0.25 ps resolution: 4 halvings close it
        match verdict(&bisection(0.0, 4e-12, 1.3e-12, 4)) {
            Verdict::Found(value) => assert!((value - 1.5e-12).abs() < 1e-18),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn ends_that_agree_fail() {
        assert_eq!(verdict(&bisection(2e-12, 4e-12, 1e-12, 3)), Verdict::EndsAgree);
        assert_eq!(verdict(&bisection(0.0, 4e-12, 5e-12, 3)), Verdict::EndsAgree);
    }

    #[test]
    fn a_search_one_step_past_its_limit_fails() {
        // 16 midpoints close a 16 ns bracket to 0.244 ps; a 17th step is past the count
        let limit = SearchLimits::default().max_steps;
        assert!(matches!(verdict(&bisection(0.0, 16e-9, 3.3e-9, limit)), Verdict::Found(_)));
        assert_eq!(verdict(&bisection(0.0, 32e-9, 3.3e-9, limit + 1)), Verdict::OutOfSteps);
        // and a bracket still open when the steps end
        assert_eq!(verdict(&bisection(0.0, 32e-9, 3.3e-9, limit)), Verdict::OutOfSteps);
    }

    #[test]
    fn a_step_off_the_midpoint_is_an_error() {
        let mut steps = bisection(0.0, 4e-12, 1.3e-12, 4);
        steps[3] = step(0.9e-12, false);
        let refs: Vec<&Record> = steps.iter().collect();
        assert!(search_verdict(&refs, "s", |r| Ok(r.outcome()? == spice::Outcome::Captured), &SearchLimits::default()).is_err());
    }

    fn marked(s: f64, pass: bool, end: bool) -> Record {
        let mut record = step(s, pass);
        record.fields.insert("end".to_string(), if end { "1" } else { "0" }.to_string());
        record
    }

    #[test]
    fn a_predicted_bracket_that_agrees_falls_back_to_the_wide_one() {
        // predicted [2, 3] ps both fail; the wide [0, 8] ps differs and is bisected
        let steps = vec![
            marked(2e-12, false, true),
            marked(3e-12, false, true),
            marked(0.0, false, true),
            marked(8e-12, true, true),
            marked(4e-12, true, false),
            marked(2e-12, false, false),
            marked(3e-12, true, false),
            marked(2.5e-12, false, false),
            marked(2.75e-12, false, false),
        ];
        assert_eq!(verdict(&steps), Verdict::Found(3e-12));
        // a predicted bracket that differs needs no wide one
        assert!(matches!(verdict(&[marked(2e-12, false, true), marked(3e-12, true, true), marked(2.5e-12, true, false), marked(2.25e-12, true, false)]), Verdict::Found(_)));
        // the wide pair agreeing too is a failed search
        assert_eq!(verdict(&steps[..4].iter().cloned().map(|mut r| { r.fields.insert("out".into(), "2".into()); r }).collect::<Vec<_>>()), Verdict::EndsAgree);
    }

    #[test]
    fn marked_ends_out_of_place_are_errors() {
        let refs = |steps: &[Record]| -> Result<Verdict> {
            let refs: Vec<&Record> = steps.iter().collect();
            search_verdict(&refs, "s", |r| Ok(r.outcome()? == spice::Outcome::Captured), &SearchLimits::default())
        };
        // a wide pair after a predicted pair that already differed
        assert!(refs(&[marked(2e-12, false, true), marked(3e-12, true, true), marked(0.0, false, true), marked(8e-12, true, true)]).is_err());
        // an end after a midpoint, and three ends
        assert!(refs(&[marked(0.0, false, true), marked(8e-12, true, true), marked(4e-12, true, false), marked(0.0, false, true)]).is_err());
        assert!(refs(&[marked(0.0, false, true), marked(8e-12, true, true), marked(8e-12, true, true)]).is_err());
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
            edge: Edge::Rise,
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
        };
        super::bisection(&b, &SearchLimits::default()).unwrap()
    }

    #[test]
    fn a_predicted_bracket_stays_inside_the_wide_one() {
        let text = rendered(Some([400e-12, 600e-12]));
        assert!(text.contains(&format!("let const.lo = {}", num(400e-12))) && text.contains(&format!("let const.hi = {}", num(500e-12))), "{text}");
        assert!(text.contains("let const.tries = 0"));
        let text = rendered(Some([-300e-12, -200e-12]));
        assert!(text.contains(&format!("let const.lo = {}", num(-100e-12))) && text.contains("let const.tries = 1"), "{text}");
        assert!(rendered(None).contains("let const.tries = 1"));
    }

    #[test]
    fn a_step_within_rounding_of_its_limit_follows_the_deck() {
        // 3 ps sits on the limit: its echoed digits read as a fail, while the deck, which
        // compared in full precision, took it as a pass and went on to 2.5 ps
        let steps = vec![step(0.0, false), step(8e-12, true), step(4e-12, true), step(2e-12, false), step(3e-12, false), step(2.5e-12, false), step(2.75e-12, true), step(2.625e-12, false)];
        let refs: Vec<&Record> = steps.iter().collect();
        let pass = |r: &Record| Ok(r.outcome()? == spice::Outcome::Captured);
        let near = |r: &Record| Ok(r.value("s")? == 3e-12);
        let limits = SearchLimits::default();
        assert!(search_verdict(&refs, "s", pass, &limits).is_err(), "judged from its digits, the steps do not follow");
        assert_eq!(search_verdict_near(&refs, "s", pass, near, None, &limits).unwrap(), Verdict::Found(2.75e-12));
        // as the last step, its choice comes from the passing end the deck reported
        assert!(search_verdict_near(&refs[..5], "s", pass, near, None, &limits).is_err());
        assert_eq!(search_verdict_near(&refs[..5], "s", pass, near, Some(3e-12), &limits).unwrap(), Verdict::OutOfSteps);
    }
}
