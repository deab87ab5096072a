//! Second calculations for figures that signoff does not simulate in full: flip-flop hold
//! and latch setup and hold by direct runs just either side of them, and tccq by a direct
//! run at one point off the grid.

use crate::cell::CellDesc;
use crate::characterise::{self, constraint, nldm, ramp::Edge, search};
use crate::job::Job;
use crate::spice::{Outcome, Runner};
use anyhow::{anyhow, bail, Result};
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
}
