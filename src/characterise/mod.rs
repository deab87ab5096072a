//! Characterisation of one job: pin capacitances, NLDM tables with their refinement and
//! test points, flip-flop and latch setup and hold, the flip-flop's resolution time
//! constant, and setup-hold contours.

pub mod capacitance;
pub mod constraint;
pub mod constraint_grid;
pub mod latch;
pub mod nldm;
pub mod pulse;
pub mod ramp;
pub mod refine;
pub mod repeat;
pub mod resolution;
pub mod search;
pub mod trace;

/// A made-up setting for the deck tests of the benches.
#[cfg(test)]
pub(crate) mod testing {
    use super::Setting;

    pub(crate) fn setting(out_rise: f64, out_fall: f64) -> Setting {
        let units = crate::model::Units {
            time_unit: "1ns".into(),
            time_s: 1e-9,
            voltage_unit: "1V".into(),
            voltage_v: 1.0,
            current_unit: "1mA".into(),
            current_a: 1e-3,
            leakage_power_unit: "1nW".into(),
            leakage_power_w: 1e-9,
            pulling_resistance_unit: "1kohm".into(),
            pulling_resistance_ohm: 1e3,
            capacitive_load_unit: (1.0, "pf".into()),
            capacitance_f: 1e-12,
        };
        // a straight ramp, the 10-90 slew spanning 0.8 of the swing
        let waveform = crate::model::DriverWaveform { name: String::new(), slews: vec![1e-10], voltages: vec![0.0, 1.0], times: vec![vec![0.0, 1.25e-10]] };
        let conditions = crate::model::Conditions {
            library: "bench test".into(),
            source: "made up for the bench tests".into(),
            units,
            nom_voltage: 1.5,
            nom_temperature: 30.0,
            nom_process: 1.0,
            operating_conditions: "bench_test".into(),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: out_rise,
            output_threshold_pct_fall: out_fall,
            slew_lower_threshold_pct_rise: 10.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_rise: 90.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 1.0,
            driver_waveform: waveform,
            default_max_transition: 1e-9,
        };
        Setting { conditions, models: "models.lib".into(), section: "tt".into(), constraint_load: 1e-15 }
    }
}

use crate::cell::CellDesc;
use crate::job::Job;
use crate::kit::{self, KitPaths};
use crate::model::{ArcModel, CellModel, Conditions, ConstraintPoint, Exclusion};
use crate::netlist::Subckt;
use crate::spice::{self, Deck, Runner};
use anyhow::{anyhow, bail, Context, Result};
use ramp::Edge;
use std::path::{Path, PathBuf};

/// What every deck of a job shares.
#[derive(Debug, Clone)]
pub struct Setting {
    pub conditions: Conditions,
    pub models: PathBuf,
    pub section: String,
    /// Q load of the constraint decks, farads
    pub constraint_load: f64,
}

/// Setup found by search and by the pushout fit must agree this closely.
pub const FIT_AGREEMENT: f64 = 2e-12;

pub fn setting(job: &Job, paths: &KitPaths) -> Result<Setting> {
    Ok(Setting {
        conditions: kit::read_conditions(&paths.lib)?,
        models: paths.models.clone(),
        section: job.section.clone(),
        constraint_load: job.constraints.load,
    })
}

pub fn kit_paths(job: &Job) -> Result<KitPaths> {
    let root = std::env::var_os("PDK_ROOT").map(std::path::PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
    kit::kit_paths(&root, &job.pdk, &job.library, &job.corner)
}

pub fn subckt(job: &Job, paths: &KitPaths, cell: &str) -> Result<Subckt> {
    match job.netlists.get(cell) {
        Some(path) => crate::netlist::read(path, cell),
        None => crate::netlist::read(&paths.spice, cell),
    }
}

/// One cell: its description, its model, and what its searches and rounds cost.
pub struct CellResult {
    pub desc: CellDesc,
    pub model: CellModel,
    pub notes: Vec<String>,
    /// refinement points of each delay arc, written to the build folder only
    pub dumps: Vec<(String, serde_json::Value)>,
    /// second calculations that disagree, by key, with what was measured
    pub misses: Vec<(String, String)>,
}

/// Setup points whose pushout fit lies more than 2 ps from the search.
pub fn fit_disagrees(point: &ConstraintPoint) -> bool {
    point.rule == "flop" && (point.setup - point.fit_setup).abs() > FIT_AGREEMENT
}

/// D-to-Q delays of the direct runs that settle a disagreement of search and fit, at the
/// searched setup, one stencil step before and after it, and the fit's setup.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Settled {
    pub at_search: f64,
    pub before: f64,
    pub after: f64,
    pub at_fit: f64,
}

impl Settled {
    /// The searched setup stands when its D-to-Q delay is below each of the other three.
    pub fn search_stands(&self) -> bool {
        self.at_search < self.before && self.at_search < self.after && self.at_search < self.at_fit
    }
}

/// The four settling runs' D-to-Q delays, in the order of `places`. Each run must capture D.
pub fn read_settled(records: &[spice::Record], places: &[f64; 4]) -> Result<Settled> {
    let direct: Vec<_> = records.iter().filter(|r| r.kind == "direct").collect();
    if direct.len() != places.len() {
        bail!("the fit-settling deck echoed {} runs of {}", direct.len(), places.len());
    }
    let mut tdq = [0.0; 4];
    for (k, record) in direct.iter().enumerate() {
        if record.text("id")? != k.to_string() {
            bail!("the fit-settling deck echoed run {} where run {k} is due", record.text("id")?);
        }
        let outcome = record.outcome()?;
        if outcome != spice::Outcome::Captured {
            bail!("the direct run at s = {:e} ended {}", places[k], outcome.name());
        }
        tdq[k] = places[k] + record.value("dly")?;
    }
    Ok(Settled { at_search: tdq[0], before: tdq[1], after: tdq[2], at_fit: tdq[3] })
}

/// Where search and fit disagree, direct runs decide. When the searched setup gives the least
/// D-to-Q delay of the four runs, the table stands and the miss is the pushout law's, which
/// does not hold there; otherwise the search misses, and its setup and hold arcs are left out
/// (so the cell is). Each miss is listed by key with the four runs.
pub fn settle_fit_misses(setting: &Setting, runner: &Runner, subckt: &Subckt, cell: &str, points: &[ConstraintPoint]) -> Result<(Vec<(String, String)>, Vec<String>)> {
    let step = search::SearchLimits::default().stencil;
    let disagreeing: Vec<&ConstraintPoint> = points.iter().filter(|p| fit_disagrees(p)).collect();
    let mut decks = Vec::new();
    let mut places = Vec::new();
    for point in &disagreeing {
        let edge = Edge::from_name(&point.edge).with_context(|| cell.to_string())?;
        let layout = constraint::layout(&setting.conditions, point.clock_slew, point.data_slew)?;
        let place = [point.setup, point.setup - step, point.setup + step, point.fit_setup];
        let runs: Vec<(Edge, f64, f64)> = place.iter().map(|&s| (edge, s, layout.h_far)).collect();
        let deck = constraint::direct_deck(setting, subckt, point.clock_slew, point.data_slew, &runs)?;
        decks.push(Deck { name: format!("{} fit settle", deck.name), ..deck });
        places.push(place);
    }

    // every pair's runs side by side
    let mut misses = Vec::new();
    let mut unsettled = Vec::new();
    for ((point, place), output) in disagreeing.iter().zip(&places).zip(runner.run(&decks)) {
        let settled = read_settled(&output?.records, place).with_context(|| format!("{cell}: D {} at ({:e}, {:e})", point.edge, point.clock_slew, point.data_slew))?;
        let at = format!("{}:{:.0}p:{:.0}p", point.edge, point.clock_slew * 1e12, point.data_slew * 1e12);
        let detail = format!(
            "search {:.2} ps, fit {:.2} ps; direct D-to-Q {:.3} ps at the search, {:.3} ps and {:.3} ps a step before and after it, {:.3} ps at the fit",
            point.setup * 1e12,
            point.fit_setup * 1e12,
            settled.at_search * 1e12,
            settled.before * 1e12,
            settled.after * 1e12,
            settled.at_fit * 1e12
        );
        if settled.search_stands() {
            misses.push((format!("miss:pushout_law:{cell}:{at}"), format!("{detail}: the search's setup is the least, so the table stands and the law misses")));
        } else {
            misses.push((format!("miss:setup_fit:{cell}:{at}"), format!("{detail}: the search's setup is not the least")));
            unsettled.push(detail);
        }
    }
    Ok((misses, unsettled))
}

/// Characterise every cell of a job. Arcs, constraint pairs and capacitance decks of all
/// cells run side by side; the runner keeps the number of ngspice processes to its workers.
pub fn run_job(job: &Job, cells_folder: &Path, runner: &Runner) -> Result<Vec<CellResult>> {
    let paths = kit_paths(job)?;
    let setting = setting(job, &paths)?;
    let mut prepared = Vec::new();
    for name in &job.cells {
        let desc = CellDesc::load(&cells_folder.join(format!("{name}.toml")))?;
        let subckt = subckt(job, &paths, name)?;
        let area = kit::lef_area(&paths.lef, name)?;
        let ranges = kit::kit_ranges(&paths.lib, name)?;
        prepared.push((desc, subckt, area, ranges));
    }

    std::thread::scope(|scope| {
        let handles: Vec<_> = prepared
            .iter()
            .map(|(desc, subckt, area, ranges)| {
                let setting = &setting;
                scope.spawn(move || characterise_cell(job, setting, runner, desc, subckt, *area, ranges.max_load))
            })
            .collect();
        handles.into_iter().map(|h| h.join().map_err(|_| anyhow!("a cell's thread panicked"))?).collect()
    })
}

fn characterise_cell(
    job: &Job,
    setting: &Setting,
    runner: &Runner,
    desc: &CellDesc,
    subckt: &Subckt,
    area: f64,
    max_load: f64,
) -> Result<CellResult> {
    let mut model = CellModel { name: desc.name.clone(), area, capacitances: vec![], arcs: vec![], constraints: vec![], excluded: vec![], contours: vec![], resolution: vec![] };
    let mut notes = Vec::new();
    let mut dumps = Vec::new();
    let grid = nldm::Grid {
        slews: nldm::geometric(job.tables.first_slew, setting.conditions.default_max_transition, job.tables.slews),
        loads: nldm::geometric(job.tables.first_load, max_load, job.tables.loads),
    };

    std::thread::scope(|scope| -> Result<()> {
        // delay arcs
        let arc_handles: Vec<_> = desc
            .arcs
            .iter()
            .enumerate()
            .filter(|(_, arc)| job.wants("tables") && arc.pass.is_none() && !arc.is_pulse_width())
            .map(|(k, arc)| {
                let grid = grid.clone();
                let seed = job.seed.wrapping_add(k as u64);
                (arc, scope.spawn(move || nldm::characterise_arc(runner, setting, subckt, desc, arc, grid, seed)))
            })
            .collect();

        // capacitance
        let capacitance = job.wants("capacitance").then(|| {
            scope.spawn(move || -> Result<Vec<crate::model::PinCapacitance>> {
                let deck = capacitance::deck(setting, subckt, desc, job.capacitance.slew)?;
                let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
                capacitance::read(&output.records, desc)
            })
        });

        // setup and hold
        let has_constraints = desc.arcs.iter().any(|a| a.pass.is_some());
        let constraints = (job.wants("constraints") && has_constraints).then(|| scope.spawn(move || constraints(job, setting, runner, desc, subckt)));

        // minimum pulse width
        let pulse_widths: Vec<_> = desc
            .arcs
            .iter()
            .filter(|arc| job.wants("pulse_width") && arc.is_pulse_width())
            .map(|arc| {
                let slews = &job.constraints.clock_slews;
                let data_slew = job.constraints.data_slews.first().copied().unwrap_or(job.capacitance.slew);
                let seed = job.seed.wrapping_add(4000);
                (arc, scope.spawn(move || pulse::characterise(setting, runner, subckt, desc, arc, slews, data_slew, seed)))
            })
            .collect();

        // setup-hold contours, once the constraint grid can predict their searches' brackets
        let contour_pairs = (job.wants("contours") && has_constraints && (desc.kind == "flip_flop" || desc.kind == "latch"))
            .then(|| job.contours.as_ref())
            .flatten();

        for (arc, handle) in arc_handles {
            let result = handle.join().map_err(|_| anyhow!("an arc's thread panicked"))??;
            let mut note = format!("{} to {}: {} rounds, {} refinement points", arc.related_pin, arc.pin, result.rounds, result.points);
            if let Some((table, over, error, value)) = &result.worst_centre {
                note.push_str(&format!(
                    ", {} slews by {} loads; worst centre in {table}, {:.2} ps off a measured {:.2} ps, {over:.2} times half the bound",
                    result.grid.slews.len(),
                    result.grid.loads.len(),
                    error * 1e12,
                    value * 1e12
                ));
            }
            notes.push(note);
            dumps.push((format!("{}.{}-{}", desc.name, arc.related_pin, arc.pin), serde_json::json!({"grid": result.grid, "points": result.measured.rows()})));
            match result.model {
                Ok(arc_model) => model.arcs.push(arc_model),
                Err(reason) => model.excluded.push(Exclusion {
                    what: format!("{} {} to {}", arc.timing_type, arc.related_pin, arc.pin),
                    reason,
                    key: format!("left_out:arc:{}:{}-{}", desc.name, arc.related_pin, arc.pin),
                }),
            }
        }
        for (arc, handle) in pulse_widths {
            let measured = handle.join().map_err(|_| anyhow!("a pulse width thread panicked"))??;
            notes.extend(measured.notes);
            match measured.arc {
                Ok(arc_model) => model.arcs.push(arc_model),
                Err(reason) => model.excluded.push(Exclusion {
                    what: format!("{} {} to {}", arc.timing_type, arc.related_pin, arc.pin),
                    reason,
                    key: format!("left_out:arc:{}:{}", desc.name, arc.timing_type),
                }),
            }
        }
        if let Some(handle) = capacitance {
            model.capacitances = handle.join().map_err(|_| anyhow!("the capacitance thread panicked"))??;
        }
        if let Some(handle) = constraints {
            let (points, arcs, excluded, constraint_notes) = handle.join().map_err(|_| anyhow!("the constraint thread panicked"))??;
            notes.extend(constraint_notes);
            let measured = constraint_grid::PairSet::from_points(&points);
            let traced = contour_pairs.map(|pairs| scope.spawn(move || contours(pairs, setting, runner, desc, subckt, &measured)));
            if desc.kind == "flip_flop" && !points.is_empty() {
                let (repeated, resolved) = std::thread::scope(|inner| {
                    let resolved = inner.spawn(|| resolution::run(setting, runner, subckt, &points));
                    (repeat::run(setting, runner, subckt, &points), resolved.join())
                });
                notes.push(repeated?.1);
                let (resolutions, line) = resolved.map_err(|_| anyhow!("the resolution thread panicked"))??;
                notes.push(line);
                model.resolution = resolutions;
            }
            model.constraints = points;
            model.arcs.extend(arcs);
            model.excluded.extend(excluded);
            if let Some(handle) = traced {
                let (contours, excluded, notes_of_contours) = handle.join().map_err(|_| anyhow!("the contour thread panicked"))??;
                model.contours = contours;
                model.excluded.extend(excluded);
                notes.extend(notes_of_contours);
            }
        } else if let Some(pairs) = contour_pairs {
            // a job that asks for contours alone searches their criteria from wide brackets
            let (contours, excluded, notes_of_contours) = contours(pairs, setting, runner, desc, subckt, &constraint_grid::PairSet::default())?;
            model.contours = contours;
            model.excluded.extend(excluded);
            notes.extend(notes_of_contours);
        }
        Ok(())
    })?;
    let (mut misses, unsettled) = settle_fit_misses(setting, runner, subckt, &desc.name, &model.constraints)?;
    if !unsettled.is_empty() {
        let (left, kept): (Vec<ArcModel>, Vec<ArcModel>) = model.arcs.drain(..).partition(|a| a.timing_type.starts_with("setup") || a.timing_type.starts_with("hold"));
        model.arcs = kept;
        for arc in left {
            model.excluded.push(Exclusion {
                what: format!("{} {} to {}", arc.timing_type, arc.related_pin, arc.pin),
                reason: format!("direct runs put the least D-to-Q delay away from the searched setup: {}", unsettled.join("; ")),
                key: format!("left_out:arc:{}:{}", desc.name, arc.timing_type),
            });
        }
    }
    misses.extend(resolution::misses(&desc.name, &model.resolution));
    Ok(CellResult { desc: desc.clone(), model, notes, dumps, misses })
}

/// Contours at every job pair, both D edges in one deck a pair, with the brackets of the
/// searches that fix each criterion predicted from the constraint grid's pairs at the same
/// clock slew. A contour that fails is left out and named; the others stand.
fn contours(
    pairs: &crate::job::ContourPairs,
    setting: &Setting,
    runner: &Runner,
    desc: &CellDesc,
    subckt: &Subckt,
    measured: &constraint_grid::PairSet,
) -> Result<(Vec<crate::model::Contour>, Vec<Exclusion>, Vec<String>)> {
    let limits = search::SearchLimits::default();
    let trace = search::TraceLimits::default();
    let mut wanted = Vec::new();
    for &clock in &pairs.clock_slews {
        for &data in &pairs.data_slews {
            wanted.push((clock, data));
        }
    }
    let latch = desc.kind == "latch";
    let related_pin = desc.arcs.iter().find(|a| a.pass.is_some()).map(|a| a.related_pin.clone()).unwrap_or_default();
    let bench = constraint_grid::Bench::of(&desc.kind)?;
    let decks = wanted
        .iter()
        .map(|&(clock, data)| {
            let [rise, fall] = constraint_grid::predict_at_clock(bench, measured, clock, data);
            let pair = search::Pair { clock_slew: clock, data_slew: data, edges: vec![(Edge::Rise, rise), (Edge::Fall, fall)] };
            if latch {
                latch::pairs_deck(setting, subckt, &[pair], &limits, Some(&trace))
            } else {
                constraint::pairs_deck(setting, subckt, &[pair], &limits, 0, Some(&trace))
            }
        })
        .collect::<Result<Vec<_>>>()?;
    let outputs = runner.run(&decks);
    let (mut contours, mut excluded, mut notes) = (Vec::new(), Vec::new(), Vec::new());
    for ((clock, data), output) in wanted.iter().zip(outputs) {
        let output = output?;
        for edge in [Edge::Rise, Edge::Fall] {
            match trace::read(&output.records, &desc.name, &related_pin, latch, edge, *clock, *data, &limits, &trace) {
                Ok(traced) => {
                    notes.push(format!(
                        "contour D {} at ({:.0} ps, {:.0} ps): {} points, {} transients, {} points moved to keep it monotone by up to {:.2} ps",
                        edge.name(),
                        clock * 1e12,
                        data * 1e12,
                        traced.contour.points.len(),
                        traced.transients,
                        traced.adjusted.0,
                        traced.adjusted.1 * 1e12
                    ));
                    contours.push(traced.contour);
                }
                Err(error) => excluded.push(Exclusion {
                    what: format!("contour D {} at ({:.0} ps, {:.0} ps)", edge.name(), clock * 1e12, data * 1e12),
                    reason: format!("{error:#}"),
                    key: format!("left_out:contour_trace:{}:{}:{:.0}p:{:.0}p", desc.name, edge.name(), clock * 1e12, data * 1e12),
                }),
            }
        }
    }
    Ok((contours, excluded, notes))
}

/// Which search edge fills a constraint table. A search named by D's edge before the clock
/// (rise: D rises, is captured high, and falls back after the clock) gives the setup of
/// that edge, and the hold of the opposite one: Liberty files a hold under the edge that
/// comes after the clock.
pub fn search_edge(setup: bool, table: &str) -> &'static str {
    match (setup, table) {
        (true, "rise_constraint") | (false, "fall_constraint") => "rise",
        _ => "fall",
    }
}

type ConstraintOutcome = (Vec<ConstraintPoint>, Vec<ArcModel>, Vec<Exclusion>, Vec<String>);

/// Setup and hold on the job's slew grid. An edge whose bracket ends agree is searched
/// again with a wider bracket, twice at most; a point still missing leaves its arc out.
/// The pass test each constraint bench applies: the flip-flop's searches pass on captured,
/// the latch's hold on kept. A description asking for another is refused, not run.
pub fn bench_pass(kind: &str, timing_type: &str) -> Option<&'static str> {
    match (kind, timing_type.starts_with("hold")) {
        ("flip_flop", _) | ("latch", false) => Some("captured"),
        ("latch", true) => Some("kept"),
        _ => None,
    }
}

fn constraints(job: &Job, setting: &Setting, runner: &Runner, desc: &CellDesc, subckt: &Subckt) -> Result<ConstraintOutcome> {
    let limits = search::SearchLimits::default();
    for arc in desc.arcs.iter().filter(|a| a.pass.is_some()) {
        for table in &arc.tables {
            let wanted = arc.pass_for(table);
            if wanted != bench_pass(&desc.kind, &arc.timing_type) {
                anyhow::bail!(
                    "{}: {} {table} passes on {wanted:?}, and no bench of a {} cell tests that",
                    desc.name,
                    arc.timing_type,
                    desc.kind
                );
            }
        }
    }
    let bench = constraint_grid::Bench::of(&desc.kind)?;
    let grid = &job.constraints;
    let refined = constraint_grid::refine(
        bench,
        setting,
        subckt,
        runner,
        &grid.clock_slews,
        &grid.data_slews,
        constraint_grid::seed_of(job),
        grid.test_pairs,
        &grid.verify_pairs,
        grid.cap,
        &limits,
    )?;
    let mut points = refined.set.points();
    points.sort_by(|a, b| (a.edge.as_str(), a.clock_slew, a.data_slew).partial_cmp(&(b.edge.as_str(), b.clock_slew, b.data_slew)).unwrap());
    let transients: usize = points.iter().map(|p| p.transients).sum();
    let mut notes = vec![format!(
        "constraint grid: {} clock slews by {} data slews ({} ps; {} ps) after {} rounds, {} slew pairs searched in {} transients{}",
        refined.clocks.len(),
        refined.datas.len(),
        refined.clocks.iter().map(|v| format!("{:.1}", v * 1e12)).collect::<Vec<_>>().join(", "),
        refined.datas.iter().map(|v| format!("{:.1}", v * 1e12)).collect::<Vec<_>>().join(", "),
        refined.rounds,
        refined.set.measured.len(),
        transients,
        refined.worst().map_or(String::new(), |w| format!("; the worst centre of the last round, {}, is {:.2} ps off", constraint_grid::where_worst(w), w.error * 1e12))
    )];
    for (k, round) in refined.log.iter().enumerate() {
        notes.push(format!(
            "constraint grid round {}: {} clock slews by {} data slews{}",
            k + 2,
            round.clocks,
            round.datas,
            round.worst.as_ref().map_or(String::new(), |w| format!(", the worst centre {}, {:+.2} ps off", constraint_grid::where_worst(w), w.error * 1e12))
        ));
    }
    for &[clock, data] in &grid.followed {
        for line in constraint_grid::followed_lines(&refined.log, clock, data) {
            notes.push(format!("followed pair ({:.1} ps, {:.1} ps), cells that hold it, {line}", clock * 1e12, data * 1e12));
        }
    }
    if !refined.tests.is_empty() {
        let worst = refined.tests.iter().map(|(_, t)| (t.predicted - t.measured).abs()).fold(0.0, f64::max);
        notes.push(format!("constraint test pairs: {} figures at {} pairs, worst {:.2} ps (bound 5 ps)", refined.tests.len(), refined.tests.len() / 4, worst * 1e12));
    }

    let mut excluded = Vec::new();
    let mut arcs = Vec::new();
    let tables = match &refined.failure {
        None => Some(constraint_grid::tables(&refined)?),
        Some(_) => None,
    };
    for arc in desc.arcs.iter().filter(|a| a.pass.is_some()) {
        let what = format!("{} {} to {}", arc.timing_type, arc.related_pin, arc.pin);
        let (Some(tables), None) = (&tables, &refined.failure) else {
            excluded.push(Exclusion {
                key: format!("left_out:arc:{}:{}", desc.name, arc.timing_type),
                what,
                reason: refined.failure.clone().unwrap_or_default(),
            });
            continue;
        };
        let setup = arc.timing_type.starts_with("setup");
        let mine: Vec<usize> = (0..4).filter(|&k| (constraint_grid::TABLES[k].0 == "setup") == setup).collect();
        arcs.push(ArcModel {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            tables: mine.iter().map(|&k| tables[k].clone()).filter(|t| arc.tables.contains(&t.name)).collect(),
            side_state: Default::default(),
            test_points: refined.tests.iter().filter(|(k, _)| mine.contains(k)).map(|(_, t)| t.clone()).collect(),
            contamination: None,
        });
    }
    Ok((points, arcs, excluded, notes))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_search_stands_only_below_each_other_run() {
        let least = Settled { at_search: 574.98e-12, before: 575.05e-12, after: 575.02e-12, at_fit: 575.39e-12 };
        assert!(least.search_stands());
        // each other run just below the search's, in turn
        for k in 0..3 {
            let mut runs = [least.before, least.after, least.at_fit];
            runs[k] = least.at_search - 0.001e-12;
            let case = Settled { at_search: least.at_search, before: runs[0], after: runs[1], at_fit: runs[2] };
            assert!(!case.search_stands(), "{case:?}");
        }
        // the fit's setup and the search's in both orders, and a tie, which does not stand
        assert!(!Settled { at_fit: 574.97e-12, ..least }.search_stands());
        assert!(Settled { at_search: 574.97e-12, at_fit: 574.98e-12, ..least }.search_stands());
        assert!(!Settled { at_fit: least.at_search, ..least }.search_stands());
    }

    fn settling_output(lines: &[&str]) -> Vec<spice::Record> {
        spice::parse_output(&format!("{}\neptick done\n", lines.join("\n"))).unwrap()
    }

    #[test]
    fn the_settling_runs_are_read_in_order_and_each_must_capture() {
        let places = [360.54e-12, 359.29e-12, 361.79e-12, 362.88e-12];
        let good = [
            "eptick direct id=0 edge=fall out=1 dly=2.14439E-10",
            "eptick direct id=1 edge=fall out=1 dly=2.15865E-10",
            "eptick direct id=2 edge=fall out=1 dly=2.13317E-10",
            "eptick direct id=3 edge=fall out=1 dly=2.12508E-10",
        ];
        let settled = read_settled(&settling_output(&good), &places).unwrap();
        assert!((settled.at_search - 574.979e-12).abs() < 1e-17, "{settled:?}");
        assert!((settled.at_fit - 575.388e-12).abs() < 1e-17, "{settled:?}");
        assert!(settled.search_stands());

        // a run short, a run out of order, a run that kept Q and a garbled delay all fail
        assert!(read_settled(&settling_output(&good[..3]), &places).is_err());
        let mut swapped = good;
        swapped.swap(1, 2);
        assert!(read_settled(&settling_output(&swapped), &places).is_err());
        let mut kept = good;
        kept[3] = "eptick direct id=3 edge=fall out=2 dly=-1";
        assert!(read_settled(&settling_output(&kept), &places).is_err());
        let mut garbled = good;
        garbled[0] = "eptick direct id=0 edge=fall out=1 dly=2.1443x-10";
        assert!(read_settled(&settling_output(&garbled), &places).is_err());
    }

    #[test]
    fn only_a_flop_setup_past_2_ps_from_its_fit_disagrees() {
        let point = |setup: f64, fit: f64, rule: &str| ConstraintPoint {
            edge: "fall".into(),
            clock_slew: 188e-12,
            data_slew: 866e-12,
            tcq0: 207e-12,
            tm: 342e-12,
            setup,
            pushout: 7e-12,
            hold: -68e-12,
            fit_setup: fit,
            fit_tau: 20e-12,
            fit_a: None,
            transients: 20,
            rule: rule.into(),
        };
        assert!(fit_disagrees(&point(360.54e-12, 362.55e-12, "flop")));
        assert!(fit_disagrees(&point(362.55e-12, 360.54e-12, "flop")));
        assert!(!fit_disagrees(&point(360.54e-12, 362.53e-12, "flop")));
        assert!(!fit_disagrees(&point(362.53e-12, 360.54e-12, "flop")));
        assert!(!fit_disagrees(&point(360.54e-12, 370e-12, "latch")));
    }

    #[test]
    fn each_bench_states_its_pass_test() {
        assert_eq!(bench_pass("flip_flop", "setup_rising"), Some("captured"));
        assert_eq!(bench_pass("flip_flop", "hold_rising"), Some("captured"));
        assert_eq!(bench_pass("latch", "setup_falling"), Some("captured"));
        assert_eq!(bench_pass("latch", "hold_falling"), Some("kept"));
        assert_eq!(bench_pass("clock_gate", "setup_rising"), None);
    }

    #[test]
    fn hold_tables_take_the_edge_after_the_clock() {
        assert_eq!(search_edge(true, "rise_constraint"), "rise");
        assert_eq!(search_edge(true, "fall_constraint"), "fall");
        assert_eq!(search_edge(false, "rise_constraint"), "fall");
        assert_eq!(search_edge(false, "fall_constraint"), "rise");
    }
}
