//! Second calculations for figures that signoff does not simulate in full: flip-flop hold
//! and latch setup and hold by direct runs just either side of them, the pushout fit by
//! direct runs inside its span, the resolution time constant by direct runs near the
//! capture boundary, and tccq by a direct run at one point off the grid.

use crate::cell::CellDesc;
use crate::characterise::{self, constraint, nldm, ramp::Edge, search};
use crate::job::Job;
use crate::spice::{Outcome, Runner};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::path::Path;

/// Distance of the direct hold runs from the hold found, twice the search resolution.
pub const HOLD_STEP: f64 = 0.5e-12;

pub struct Line {
    pub what: String,
    pub passed: bool,
    pub detail: String,
}

/// Whether a direct hold run passes, by the rule of the hold search.
pub fn hold_passes(outcome: Outcome, dly: f64, tcq0: f64, pushout: f64, limits: &search::SearchLimits) -> bool {
    let floor = (limits.floor_share * tcq0).max(limits.floor_least);
    outcome == Outcome::Captured && dly <= tcq0 + pushout.max(floor)
}

use crate::verify::within_arc_bound;

pub fn run(job: &Job, build: &Path, runner: &Runner) -> Result<Vec<Line>> {
    let paths = characterise::kit_paths(job)?;
    let setting = characterise::setting(job, &paths)?;
    let limits = search::SearchLimits::default();
    let mut lines = Vec::new();
    for name in &job.cells {
        let desc = CellDesc::load(&Path::new("cells").join(format!("{name}.toml")))?;
        if desc.kind == "latch" {
            lines.extend(latch_lines(job, build, &setting, &paths, &desc, runner)?);
            continue;
        }
        if desc.kind != "flip_flop" {
            continue;
        }
        let model = crate::output::read_model(build, name)?;
        let subckt = characterise::subckt(job, &paths, name)?;

        // hold, either side, at the first slew pair
        let (clock, data) = (job.constraints.clock_slews[0], job.constraints.data_slews[0]);
        let layout = constraint::layout(&setting.conditions, clock, data)?;
        let mut runs = Vec::new();
        let mut points = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let point = model
                .constraints
                .iter()
                .find(|p| p.edge == edge.name() && p.clock_slew == clock && p.data_slew == data)
                .ok_or_else(|| anyhow!("{name}: no D {} constraint point at the first slew pair", edge.name()))?;
            runs.push((edge, layout.s_far, layout.h_far));
            runs.push((edge, layout.s_far, point.hold - HOLD_STEP));
            runs.push((edge, layout.s_far, point.hold + HOLD_STEP));
            points.push(point.clone());
        }
        let deck = constraint::direct_deck(&setting, &subckt, clock, data, &runs)?;
        let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
        let direct: Vec<_> = output.records.iter().filter(|r| r.kind == "direct").collect();
        if direct.len() != runs.len() {
            bail!("{name}: the direct deck echoed {} runs of {}", direct.len(), runs.len());
        }
        for (k, point) in points.iter().enumerate() {
            let reference = direct[3 * k];
            let (below, above) = (direct[3 * k + 1], direct[3 * k + 2]);
            if reference.outcome()? != Outcome::Captured {
                bail!("{name}: the direct reference run for D {} did not capture", point.edge);
            }
            let tcq0 = reference.value("dly")?;
            let pass_below = hold_passes(below.outcome()?, below.value("dly")?, tcq0, point.pushout, &limits);
            let pass_above = hold_passes(above.outcome()?, above.value("dly")?, tcq0, point.pushout, &limits);
            lines.push(Line {
                what: format!("{name} hold after D {} before the clock, at ({:.0} ps, {:.0} ps)", point.edge, clock * 1e12, data * 1e12),
                passed: !pass_below && pass_above,
                detail: format!(
                    "hold {:.2} ps; a run {:.1} ps short {} ({}, {:.2} ps), a run {:.1} ps long {} ({}, {:.2} ps), limit tcq0 {:.2} ps + {:.2} ps",
                    point.hold * 1e12,
                    HOLD_STEP * 1e12,
                    if pass_below { "passes" } else { "fails" },
                    below.outcome()?.name(),
                    below.value("dly")? * 1e12,
                    HOLD_STEP * 1e12,
                    if pass_above { "passes" } else { "fails" },
                    above.outcome()?.name(),
                    above.value("dly")? * 1e12,
                    tcq0 * 1e12,
                    point.pushout.max((limits.floor_share * tcq0).max(limits.floor_least)) * 1e12
                ),
            });
        }

        lines.extend(tau_lines(&setting, &subckt, name, &points, clock, data, runner)?);
        lines.extend(resolution_lines(&setting, &subckt, &model, clock, data, runner)?);

        // tccq at one point off the grid: the geometric middle of the second grid cell
        let arc_desc = desc.arcs.iter().find(|a| a.timing_type == "rising_edge").ok_or_else(|| anyhow!("{name}: no clock-to-Q arc"))?;
        let arc = model.arcs.iter().find(|a| a.timing_type == "rising_edge").ok_or_else(|| anyhow!("{name}: the model has no clock-to-Q arc"))?;
        let grid = arc.tables.first().ok_or_else(|| anyhow!("{name}: the clock-to-Q arc has no tables"))?;
        let x = (grid.index_1[1] * grid.index_1[2]).sqrt();
        let y = (grid.index_2[1] * grid.index_2[2]).sqrt();
        let bench = nldm::bench_for(&desc, arc_desc, &Default::default())?;
        let deck = nldm::deck(&setting, &subckt, &desc, arc_desc, &bench, &[(x, y)], "tccq direct run")?;
        let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
        let measured = nldm::read_points(&output.records, &bench, 1)?;
        let direct = measured[0].values[0].min(measured[0].values[2]);
        let predicted = nldm::contamination_delay(arc, x, y)?;
        lines.push(Line {
            what: format!("{name} tccq at slew {:.1} ps, load {:.3} fF", x * 1e12, y * 1e15),
            passed: within_arc_bound(predicted, direct),
            detail: format!("table {:.2} ps, direct run {:.2} ps (the faster of Q rising and Q falling)", predicted * 1e12, direct * 1e12),
        });
    }
    Ok(lines)
}

/// Half-width, in ln(s - tm), of the two τ runs about the model's setup. It lies inside
/// the fit's own FIT_SPAN, so both runs fall where the fit took its points.
pub const TAU_SPAN: f64 = 0.25;

/// How far the τ through two runs may lie from the fit's, as a share of the fit's. At the
/// least D-to-Q point tcq falls with slope -1, so setup less tm is the curve's log slope
/// there, and in the CI job's models it differs from the fit's τ by 11.9 % of τ at most
/// (README, section "Metastability"). Half or double, or the other D edge's τ (about twice
/// or half at the first slew pair), lies far outside 15 %.
pub const TAU_AGREEMENT: f64 = 0.15;

/// How far a direct clock-to-Q at setup may lie from the fitted law there. In the CI job
/// the two edges came within 0.15 ps of it, and a factor of 2 in a or in τ, or the other
/// edge's law, moves it by more than 10 ps.
pub const FIT_TCQ_AGREEMENT: f64 = 0.5e-12;

/// The time constant through two clock-to-Q values (s, tcq) of the log law
/// tcq = a - τ ln(s - tm).
pub fn two_point_tau(tm: f64, first: (f64, f64), second: (f64, f64)) -> Result<f64> {
    for (s, tcq) in [first, second] {
        if !s.is_finite() || !tcq.is_finite() || !tm.is_finite() {
            bail!("a τ run at s = {s:e} with tcq {tcq:e} and tm {tm:e} is no point");
        }
        if s <= tm {
            bail!("a τ run at s = {s:e} lies at or below tm = {tm:e}");
        }
    }
    if first.0 == second.0 {
        bail!("both τ runs lie at s = {:e}", first.0);
    }
    Ok((first.1 - second.1) / ((second.0 - tm) / (first.0 - tm)).ln())
}

pub fn tau_agrees(hand: f64, fitted: f64) -> bool {
    fitted > 0.0 && (hand / fitted - 1.0).abs() <= TAU_AGREEMENT
}

pub fn fitted_tcq_agrees(predicted: f64, direct: f64) -> bool {
    (predicted - direct).abs() <= FIT_TCQ_AGREEMENT
}

/// The fitted law's clock-to-Q at s.
pub fn fitted_tcq(a: f64, tau: f64, tm: f64, s: f64) -> Result<f64> {
    if !(s > tm) {
        bail!("the fitted law has no clock-to-Q at s = {s:e}, at or below tm = {tm:e}");
    }
    Ok(a - tau * ((s - tm) / 1e-12).ln())
}

/// Direct runs at each edge's setup and either side of it, inside the fit's span: the time
/// constant through the outer two, and the fitted law at the middle one, against the model.
fn tau_lines(
    setting: &characterise::Setting,
    subckt: &crate::netlist::Subckt,
    name: &str,
    points: &[crate::model::ConstraintPoint],
    clock: f64,
    data: f64,
    runner: &Runner,
) -> Result<Vec<Line>> {
    let layout = constraint::layout(&setting.conditions, clock, data)?;
    // the deck writes s to six digits, and the hand formula takes s as written
    let written = |s: f64| -> Result<f64> { Ok(crate::spice::num(s).parse()?) };
    let mut runs = Vec::new();
    let mut places = Vec::new();
    for point in points {
        let edge = Edge::from_name(&point.edge).with_context(|| name.to_string())?;
        let centre = point.setup - point.tm;
        if !(centre > 0.0) {
            bail!("{name}: D {} setup {:e} lies at or below tm {:e}", point.edge, point.setup, point.tm);
        }
        let place = [written(point.tm + centre * (-TAU_SPAN).exp())?, written(point.setup)?, written(point.tm + centre * TAU_SPAN.exp())?];
        for s in place {
            runs.push((edge, s, layout.h_far));
        }
        places.push(place);
    }
    let deck = constraint::direct_deck(setting, subckt, clock, data, &runs)?;
    let deck = crate::spice::Deck { name: format!("{} tau", deck.name), ..deck };
    let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
    let direct: Vec<_> = output.records.iter().filter(|r| r.kind == "direct").collect();
    if direct.len() != runs.len() {
        bail!("{name}: the τ deck echoed {} runs of {}", direct.len(), runs.len());
    }
    let mut lines = Vec::new();
    for (k, point) in points.iter().enumerate() {
        let at = |i: usize| direct[3 * k + i];
        let slews = format!("at ({:.0} ps, {:.0} ps)", clock * 1e12, data * 1e12);
        let tau_what = format!("{name} τ of the pushout fit, D {} before the clock, {slews}", point.edge);
        let a_what = format!("{name} fitted clock-to-Q at setup, D {} before the clock, {slews}", point.edge);
        let mut missed = Vec::new();
        for i in 0..3 {
            let outcome = at(i).outcome()?;
            if outcome != Outcome::Captured {
                missed.push(format!("the run at tm + {:.3} ps ended {}", (places[k][i] - point.tm) * 1e12, outcome.name()));
            }
        }
        if !missed.is_empty() {
            for what in [tau_what, a_what] {
                lines.push(Line { what, passed: false, detail: missed.join(", ") });
            }
            continue;
        }
        let [near, middle, far] = places[k];
        let (tcq_near, tcq_middle, tcq_far) = (at(0).value("dly")?, at(1).value("dly")?, at(2).value("dly")?);
        let hand = two_point_tau(point.tm, (near, tcq_near), (far, tcq_far))?;
        lines.push(Line {
            what: tau_what,
            passed: tau_agrees(hand, point.fit_tau),
            detail: format!(
                "fit {:.3} ps, two runs {:.3} ps ({:+.1} %, bound {:.0} %): tcq {:.3} ps at tm + {:.3} ps and {:.3} ps at tm + {:.3} ps, tm {:.2} ps",
                point.fit_tau * 1e12,
                hand * 1e12,
                (hand / point.fit_tau - 1.0) * 100.0,
                TAU_AGREEMENT * 100.0,
                tcq_near * 1e12,
                (near - point.tm) * 1e12,
                tcq_far * 1e12,
                (far - point.tm) * 1e12,
                point.tm * 1e12
            ),
        });
        let a = point.fit_a.ok_or_else(|| anyhow!("{name}: the model keeps no fitted a for D {}; characterise it again", point.edge))?;
        let predicted = fitted_tcq(a, point.fit_tau, point.tm, middle)?;
        lines.push(Line {
            what: a_what,
            passed: fitted_tcq_agrees(predicted, tcq_middle),
            detail: format!(
                "a {:.3} ps, so the law gives {:.3} ps at tm + {:.3} ps, and the direct run {:.3} ps (bound {:.1} ps)",
                a * 1e12,
                predicted * 1e12,
                (middle - point.tm) * 1e12,
                tcq_middle * 1e12,
                FIT_TCQ_AGREEMENT * 1e12
            ),
        });
    }
    Ok(lines)
}

/// Distances past the measured boundary of the two direct runs for τs: a decade apart, and
/// neither at a distance the measurement ran.
pub const HAND_DISTANCES: [f64; 2] = [0.007e-12, 0.07e-12];

/// A direct run this far before the measured boundary must leave Q as it was.
pub const BEFORE_BOUNDARY: f64 = 0.001e-12;

/// How far τs through two direct runs may lie from the measurement's, as a share of it.
/// Half or double lies far outside, and so does the other D edge's τs at the first slew
/// pair, which differs by about 8 % in the CI job (README, section "Metastability").
pub const RESOLUTION_AGREEMENT: f64 = 0.05;

pub fn resolution_agrees(hand: f64, measured: f64) -> bool {
    measured > 0.0 && (hand / measured - 1.0).abs() <= RESOLUTION_AGREEMENT
}

/// The law's clock-to-Q may lie from a direct run as far as from the measurement's own runs.
pub fn law_agrees(law: f64, direct: f64) -> bool {
    (law - direct).abs() <= crate::characterise::resolution::RESIDUAL_BOUND
}

/// Direct runs near the measured capture boundary of each D edge: one just before it, which
/// must not capture, and two past it, whose clock-to-Q give τs by the two-point formula and
/// test the fitted law. A failed measurement gives failing lines and no runs.
fn resolution_lines(
    setting: &characterise::Setting,
    subckt: &crate::netlist::Subckt,
    model: &crate::model::CellModel,
    clock: f64,
    data: f64,
    runner: &Runner,
) -> Result<Vec<Line>> {
    let name = &model.name;
    let layout = constraint::layout(&setting.conditions, clock, data)?;
    let written = |s: f64| -> Result<f64> { Ok(crate::spice::num(s).parse()?) };
    let slews = format!("at ({:.0} ps, {:.0} ps)", clock * 1e12, data * 1e12);
    let mut lines: Vec<Vec<Line>> = Vec::new();
    let mut runs = Vec::new();
    let mut measured = Vec::new();
    for resolution in crate::metastability::resolutions(model)? {
        if resolution.clock_slew != clock || resolution.data_slew != data {
            bail!("{name}: the resolution time constant of D {} was measured at another slew pair", resolution.edge);
        }
        let edge = if resolution.edge == "rise" { Edge::Rise } else { Edge::Fall };
        let what = [
            format!("{name} τs, D {} before the clock, {slews}", resolution.edge),
            format!("{name} resolution law at two direct runs, D {} before the clock, {slews}", resolution.edge),
            format!("{name} capture boundary of the τs measurement, D {} before the clock, {slews}", resolution.edge),
        ];
        match &resolution.measured {
            Ok(fit) => {
                let place = [written(fit.tm - BEFORE_BOUNDARY)?, written(fit.tm + HAND_DISTANCES[0])?, written(fit.tm + HAND_DISTANCES[1])?];
                for s in place {
                    runs.push((edge, s, layout.h_far));
                }
                measured.push((lines.len(), what, fit.clone(), place));
                lines.push(Vec::new());
            }
            Err(reason) => lines.push(what.into_iter().map(|what| Line { what, passed: false, detail: format!("the measurement failed: {reason}") }).collect()),
        }
    }
    if runs.is_empty() {
        return Ok(lines.into_iter().flatten().collect());
    }
    let deck = constraint::direct_deck(setting, subckt, clock, data, &runs)?;
    let deck = crate::spice::Deck { name: format!("{} resolution", deck.name), ..deck };
    let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
    let direct: Vec<_> = output.records.iter().filter(|r| r.kind == "direct").collect();
    if direct.len() != runs.len() {
        bail!("{name}: the resolution deck echoed {} runs of {}", direct.len(), runs.len());
    }
    for (k, (slot, what, fit, place)) in measured.into_iter().enumerate() {
        let lines = &mut lines[slot];
        let at = |i: usize| direct[3 * k + i];
        let [tau_what, law_what, boundary_what] = what;
        let before = at(0).outcome()?;
        let past: Vec<Outcome> = vec![at(1).outcome()?, at(2).outcome()?];
        lines.push(Line {
            what: boundary_what,
            passed: before != Outcome::Captured && past.iter().all(|o| *o == Outcome::Captured),
            detail: format!(
                "tm {:.5} ps; a run {:.3} ps before it ended {}, runs {:.3} ps and {:.3} ps past it ended {} and {}",
                fit.tm * 1e12,
                (fit.tm - place[0]) * 1e12,
                before.name(),
                (place[1] - fit.tm) * 1e12,
                (place[2] - fit.tm) * 1e12,
                past[0].name(),
                past[1].name()
            ),
        });
        if past.iter().any(|o| *o != Outcome::Captured) {
            for what in [tau_what, law_what] {
                lines.push(Line { what, passed: false, detail: "a direct run past the boundary did not capture".into() });
            }
            continue;
        }
        let (near, far) = ((place[1], at(1).value("dly")?), (place[2], at(2).value("dly")?));
        let hand = two_point_tau(fit.tm, near, far)?;
        lines.push(Line {
            what: tau_what,
            passed: resolution_agrees(hand, fit.tau),
            detail: format!(
                "measured {:.3} ps, two runs {:.3} ps ({:+.1} %, bound {:.0} %): tcq {:.3} ps at tm + {:.4} ps and {:.3} ps at tm + {:.4} ps",
                fit.tau * 1e12,
                hand * 1e12,
                (hand / fit.tau - 1.0) * 100.0,
                RESOLUTION_AGREEMENT * 100.0,
                near.1 * 1e12,
                (near.0 - fit.tm) * 1e12,
                far.1 * 1e12,
                (far.0 - fit.tm) * 1e12
            ),
        });
        let law = |s: f64| fitted_tcq(fit.a, fit.tau, fit.tm, s);
        let (law_near, law_far) = (law(near.0)?, law(far.0)?);
        lines.push(Line {
            what: law_what,
            passed: law_agrees(law_near, near.1) && law_agrees(law_far, far.1),
            detail: format!(
                "a {:.3} ps, τs {:.3} ps: the law gives {:.3} ps and {:.3} ps, the runs {:.3} ps and {:.3} ps (bound {:.1} ps)",
                fit.a * 1e12,
                fit.tau * 1e12,
                law_near * 1e12,
                law_far * 1e12,
                near.1 * 1e12,
                far.1 * 1e12,
                crate::characterise::resolution::RESIDUAL_BOUND * 1e12
            ),
        });
    }
    Ok(lines.into_iter().flatten().collect())
}

/// The latch: direct runs either side of setup and of hold at the first slew pair, each
/// read by the latch rule against a reference run of its own.
fn latch_lines(job: &Job, build: &Path, setting: &characterise::Setting, paths: &crate::kit::KitPaths, desc: &CellDesc, runner: &Runner) -> Result<Vec<Line>> {
    use crate::characterise::latch::{self, Direct};
    let name = &desc.name;
    let model = crate::output::read_model(build, name)?;
    let subckt = characterise::subckt(job, paths, name)?;
    let (clock, data) = (job.constraints.clock_slews[0], job.constraints.data_slews[0]);
    let layout = latch::layout(&setting.conditions, clock, data)?;
    let mut runs = Vec::new();
    let mut points = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let point = model
            .constraints
            .iter()
            .find(|p| p.edge == edge.name() && p.clock_slew == clock && p.data_slew == data)
            .ok_or_else(|| anyhow!("{name}: no D {} constraint point at the first slew pair", edge.name()))?;
        runs.push((edge, Direct::Setup, layout.s_far, layout.h_far));
        runs.push((edge, Direct::Setup, point.setup - HOLD_STEP, layout.h_far));
        runs.push((edge, Direct::Setup, point.setup + HOLD_STEP, layout.h_far));
        runs.push((edge, Direct::Hold, layout.s_far, point.hold - HOLD_STEP));
        runs.push((edge, Direct::Hold, layout.s_far, point.hold + HOLD_STEP));
        points.push(point.clone());
    }
    let deck = latch::direct_deck(setting, &subckt, clock, data, &runs)?;
    let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
    let direct: Vec<_> = output.records.iter().filter(|r| r.kind == "ldirect").collect();
    if direct.len() != runs.len() {
        bail!("{name}: the direct deck echoed {} runs of {}", direct.len(), runs.len());
    }
    let mut lines = Vec::new();
    for (k, point) in points.iter().enumerate() {
        let at = |i: usize| direct[5 * k + i];
        if at(0).outcome()? != Outcome::Captured {
            bail!("{name}: the direct reference run for D {} did not follow D", point.edge);
        }
        let limit = (1.0 + latch::PUSHOUT_SHARE) * at(0).value("dq")?;
        let setup_pass = |i: usize| -> Result<bool> { Ok(at(i).outcome()? == Outcome::Captured && at(i).value("dq")? <= limit) };
        let hold_pass = |i: usize| -> Result<bool> { Ok(at(i).outcome()? == Outcome::Kept) };
        let (short, long) = (setup_pass(1)?, setup_pass(2)?);
        lines.push(Line {
            what: format!("{name} setup of D {} before GATE falls, at ({:.0} ps, {:.0} ps)", point.edge, clock * 1e12, data * 1e12),
            passed: !short && long,
            detail: format!(
                "setup {:.2} ps; a run {:.1} ps short {}, a run {:.1} ps long {}; limit 1.1 tpdq = {:.2} ps",
                point.setup * 1e12,
                HOLD_STEP * 1e12,
                if short { "passes" } else { "fails" },
                HOLD_STEP * 1e12,
                if long { "passes" } else { "fails" },
                limit * 1e12
            ),
        });
        let (short, long) = (hold_pass(3)?, hold_pass(4)?);
        lines.push(Line {
            what: format!("{name} hold after D {} before GATE falls, at ({:.0} ps, {:.0} ps)", point.edge, clock * 1e12, data * 1e12),
            passed: !short && long,
            detail: format!(
                "hold {:.2} ps; a run {:.1} ps short {} ({}), a run {:.1} ps long {} ({})",
                point.hold * 1e12,
                HOLD_STEP * 1e12,
                if short { "keeps Q" } else { "loses Q" },
                at(3).outcome()?.name(),
                HOLD_STEP * 1e12,
                if long { "keeps Q" } else { "loses Q" },
                at(4).outcome()?.name()
            ),
        });
    }
    Ok(lines)
}

pub fn report(lines: &[Line], summary: &str) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# Second calculations\n")?;
    writeln!(out, "Made by `eptick second`. {summary}.\n")?;
    writeln!(out, "| figure | result | detail |\n|---|---|---|")?;
    for line in lines {
        writeln!(out, "| {} | {} | {} |", line.what, if line.passed { "agrees" } else { "MISSES" }, line.detail)?;
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hold_pass_rule_at_its_limits() {
        let limits = search::SearchLimits::default();
        let tcq0 = 200e-12;
        // pushout above the floor (5 ps) sets the limit
        assert!(hold_passes(Outcome::Captured, 209.99e-12, tcq0, 10e-12, &limits));
        assert!(!hold_passes(Outcome::Captured, 210.01e-12, tcq0, 10e-12, &limits));
        // a pushout below the floor gives way to it
        assert!(hold_passes(Outcome::Captured, 204.99e-12, tcq0, -3e-12, &limits));
        assert!(!hold_passes(Outcome::Captured, 205.01e-12, tcq0, -3e-12, &limits));
        for outcome in [Outcome::Kept, Outcome::Unresolved, Outcome::Disturbed] {
            assert!(!hold_passes(outcome, 150e-12, tcq0, 10e-12, &limits));
        }
    }

    #[test]
    fn two_runs_give_the_log_law_time_constant() {
        // tcq = 213 ps - 9 ps ln((s - tm)/1 ps)
        let (tm, tau) = (30e-12, 9e-12);
        let run = |d: f64| (tm + d, 213e-12 - tau * (d / 1e-12).ln());
        let (near, far) = (run(7e-12), run(12e-12));
        assert!((two_point_tau(tm, near, far).unwrap() - tau).abs() < 1e-18);
        assert!((two_point_tau(tm, far, near).unwrap() - tau).abs() < 1e-18);
        // the fitted law through the same numbers
        assert!((fitted_tcq(213e-12, tau, tm, tm + 9e-12).unwrap() - run(9e-12).1).abs() < 1e-18);
        // a tm taken 2 ps early reads the same clock-to-Q values as a slower curve
        assert!(two_point_tau(tm - 2e-12, near, far).unwrap() > 1.1 * tau);
    }

    #[test]
    fn garbled_tau_runs_fail() {
        let tm = 30e-12;
        assert!(two_point_tau(tm, (tm, 200e-12), (tm + 10e-12, 190e-12)).is_err());
        assert!(two_point_tau(tm, (tm - 1e-12, 200e-12), (tm + 10e-12, 190e-12)).is_err());
        assert!(two_point_tau(tm, (tm + 5e-12, 200e-12), (tm + 5e-12, 190e-12)).is_err());
        assert!(two_point_tau(tm, (tm + 5e-12, f64::NAN), (tm + 10e-12, 190e-12)).is_err());
        assert!(two_point_tau(f64::NAN, (tm + 5e-12, 200e-12), (tm + 10e-12, 190e-12)).is_err());
        assert!(fitted_tcq(213e-12, 9e-12, tm, tm).is_err());
    }

    #[test]
    fn tau_bound_at_its_limits() {
        let fitted = 10e-12;
        assert!(tau_agrees(11.49e-12, fitted));
        assert!(!tau_agrees(11.51e-12, fitted));
        assert!(tau_agrees(8.51e-12, fitted));
        assert!(!tau_agrees(8.49e-12, fitted));
        // half, double, and the other edge's τ at the first slew pair, either way round
        assert!(!tau_agrees(5e-12, fitted));
        assert!(!tau_agrees(20e-12, fitted));
        assert!(!tau_agrees(16.4e-12, 8.7e-12));
        assert!(!tau_agrees(8.7e-12, 16.4e-12));
        // no fit, or a curve that falls the wrong way
        assert!(!tau_agrees(10e-12, 0.0));
        assert!(!tau_agrees(-10e-12, fitted));
    }

    #[test]
    fn fitted_tcq_bound_at_its_limits() {
        assert!(fitted_tcq_agrees(194.49e-12, 194e-12));
        assert!(!fitted_tcq_agrees(194.51e-12, 194e-12));
        assert!(fitted_tcq_agrees(193.51e-12, 194e-12));
        assert!(!fitted_tcq_agrees(193.49e-12, 194e-12));
        // the D fall law (a 213.5 ps, τ 16.4 ps) read at the D rise setup, 9.2 ps above tm
        let swapped = fitted_tcq(213.5e-12, 16.4e-12, 30e-12, 39.2e-12).unwrap();
        assert!(!fitted_tcq_agrees(swapped, 193.9e-12), "{swapped:e}");
    }

    #[test]
    fn the_tau_runs_lie_inside_the_fit_span() {
        assert!(TAU_SPAN < constraint::FIT_SPAN);
    }
    #[test]
    fn resolution_bound_at_its_limits() {
        let measured = 44.4e-12;
        assert!(resolution_agrees(measured * 1.0499, measured));
        assert!(!resolution_agrees(measured * 1.0501, measured));
        assert!(resolution_agrees(measured * 0.9501, measured));
        assert!(!resolution_agrees(measured * 0.9499, measured));
        // half, double, and the other D edge's τs at the first slew pair, either way round
        assert!(!resolution_agrees(measured / 2.0, measured));
        assert!(!resolution_agrees(measured * 2.0, measured));
        assert!(!resolution_agrees(40.95e-12, 44.4e-12));
        assert!(!resolution_agrees(44.4e-12, 40.95e-12));
        assert!(!resolution_agrees(44.4e-12, 0.0));
        assert!(!resolution_agrees(-44.4e-12, measured));
    }

    #[test]
    fn the_resolution_law_bound_at_its_limits() {
        assert!(law_agrees(460.99e-12, 460e-12));
        assert!(!law_agrees(461.01e-12, 460e-12));
        assert!(law_agrees(459.01e-12, 460e-12));
        assert!(!law_agrees(458.99e-12, 460e-12));
        // the D fall law (a 244.9 ps, τs 40.95 ps) against a D rise run 0.007 ps past tm
        let tm = 29.612e-12;
        let rise = fitted_tcq(240.16e-12, 44.4e-12, tm, tm + 0.007e-12).unwrap();
        let fall = fitted_tcq(244.91e-12, 40.95e-12, tm, tm + 0.007e-12).unwrap();
        assert!(!law_agrees(fall, rise), "{fall:e} {rise:e}");
        // a doubled a or τs
        assert!(!law_agrees(fitted_tcq(2.0 * 240.16e-12, 44.4e-12, tm, tm + 0.007e-12).unwrap(), rise));
        assert!(!law_agrees(fitted_tcq(240.16e-12, 2.0 * 44.4e-12, tm, tm + 0.007e-12).unwrap(), rise));
    }

    #[test]
    fn the_hand_runs_lie_among_the_measured_ones_and_apart_from_them() {
        use crate::characterise::resolution::DISTANCES;
        let (first, last) = (DISTANCES[0], DISTANCES[DISTANCES.len() - 1]);
        for d in HAND_DISTANCES {
            assert!(d > first && d < last);
            assert!(DISTANCES.iter().all(|m| (m - d).abs() > 1e-16));
        }
        assert!(BEFORE_BOUNDARY > 10.0 * crate::characterise::resolution::RESOLUTION);
    }
}
