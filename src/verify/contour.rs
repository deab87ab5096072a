//! Contours and constraint tables at points the characteriser never measured: the
//! arc-length midpoints between visited contour points, two points drawn with the job's
//! seed, the contour interpolated at the job's verify pairs, and setup and hold at the
//! constraint test pairs, drawn inside the refined grid after it was final, and the job's
//! fixed pairs. Each contour point is searched in the
//! variable tcq is sensitive to there, the other held at the model's value.

use super::{within_constraint_bound, Row};
use crate::cell::CellDesc;
use crate::characterise::{self, constraint, constraint_grid, nldm::Seeded, ramp::Edge, search};
use crate::contour::model::{ContourModel, ContourSet};
use crate::job::Job;
use crate::model::CellModel;
use crate::spice::Runner;
use anyhow::{anyhow, Context, Result};
use std::path::Path;

/// Half-width of the predicted bracket; a miss of the 5 ps bound falls outside it and the
/// wide bracket finds the true value.
pub const BRACKET: f64 = 6e-12;
pub const WIDE: f64 = 150e-12;

/// An unseen point on a contour or an interpolated contour.
#[derive(Debug, Clone)]
pub struct Unseen {
    pub label: String,
    pub edge: Edge,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub setup: f64,
    pub hold: f64,
    /// true where |dh/ds| is at least 1, so the setup is bisected
    pub vary_setup: bool,
    pub criterion: f64,
}

/// Slope of a model at t, from the points just either side.
fn steep(at: impl Fn(f64) -> Result<(f64, f64)>, t: f64) -> Result<bool> {
    let (a, b) = ((t - 1e-3).max(0.0), (t + 1e-3).min(1.0));
    let (s0, h0) = at(a)?;
    let (s1, h1) = at(b)?;
    Ok((h1 - h0).abs() >= (s1 - s0).abs())
}

/// Two seeded parameters, kept away from every visited point.
pub fn seeded_t(seed: u64, visited: &[f64]) -> Vec<f64> {
    let mut random = Seeded::new(seed);
    let mut out = Vec::new();
    while out.len() < 2 {
        let t = 0.02 + 0.96 * random.unit();
        if visited.iter().all(|v| (v - t).abs() > 1e-3) {
            out.push(t);
        }
    }
    out
}

/// A slew pair a test path presents to a capturing cell's D, by D edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PathPair {
    pub path: String,
    pub cell: String,
    pub edge: Edge,
    pub clock_slew: f64,
    pub data_slew: f64,
}

/// The clock and D slews of the job's test paths at their first capturing element, timed
/// against the library and contours this build wrote.
pub fn path_pairs(job: &Job, build: &Path) -> Result<Vec<PathPair>> {
    let Some(paths) = job.contours.as_ref().map(|c| &c.paths).filter(|p| !p.is_empty()) else { return Ok(vec![]) };
    let library = crate::calc::library::Library::load(&crate::output::library_path(build), &crate::output::contours_path(build), &crate::output::pushouts_path(build))?;
    let mut out = Vec::new();
    for file in paths {
        let path = crate::calc::path::PathDesc::load(file)?;
        let timing = crate::calc::search::time_path(&library, &path).with_context(|| format!("path {}: its slews come from the calculator, which cannot time it", path.name))?;
        let segment = &timing.segments[0];
        for (edge, slew) in [(Edge::Rise, segment.timing.data_slew.rise), (Edge::Fall, segment.timing.data_slew.fall)] {
            out.push(PathPair { path: path.name.clone(), cell: path.segments[0].capture.cell.clone(), edge, clock_slew: path.clock_slew, data_slew: slew });
        }
    }
    Ok(out)
}

pub fn unseen_points(job: &Job, model: &CellModel, path_pairs: &[PathPair]) -> Result<Vec<Unseen>> {
    let mut out = Vec::new();
    for (k, contour) in model.contours.iter().enumerate() {
        let shape = ContourModel::new(contour)?;
        let mut ts: Vec<(String, f64)> = shape.midpoints().into_iter().map(|(t, _, _)| ("midpoint".to_string(), t)).collect();
        for t in seeded_t(job.seed.wrapping_add(1000 + k as u64), &shape.visited_t()) {
            ts.push(("seeded".into(), t));
        }
        for (kind, t) in ts {
            let (setup, hold) = shape.at(t)?;
            out.push(Unseen {
                label: format!("{} D {} contour at ({:.0} ps, {:.0} ps), {kind} t = {t:.3}", model.name, contour.edge, contour.clock_slew * 1e12, contour.data_slew * 1e12),
                edge: if contour.edge == "rise" { Edge::Rise } else { Edge::Fall },
                clock_slew: contour.clock_slew,
                data_slew: contour.data_slew,
                setup,
                hold,
                vary_setup: steep(|t| shape.at(t), t)?,
                criterion: contour.criterion,
            });
        }
    }

    // contours interpolated at the verify pairs, and at the pairs the test paths present
    let fixed = job.contours.as_ref().map(|c| c.verify_pairs.clone()).unwrap_or_default();
    for edge in [Edge::Rise, Edge::Fall] {
        let mut pairs: Vec<(String, f64, f64)> = fixed.iter().map(|&[clock, data]| (String::new(), clock, data)).collect();
        for pair in path_pairs.iter().filter(|p| p.cell == model.name && p.edge == edge) {
            pairs.push((format!(" (path {})", pair.path), pair.clock_slew, pair.data_slew));
        }
        let mine: Vec<_> = model.contours.iter().filter(|c| c.edge == edge.name()).cloned().collect();
        if mine.is_empty() || pairs.is_empty() {
            continue;
        }
        let criterion = mine.iter().map(|c| c.criterion).fold(f64::NEG_INFINITY, f64::max);
        let set = ContourSet::new(mine)?;
        for (whose, clock, data) in pairs {
            for t in [0.25, 0.5, 0.75] {
                let (setup, hold) = set.lookup(clock, data, t).with_context(|| format!("{} D {} contour at ({:.2} ps, {:.2} ps){whose}", model.name, edge.name(), clock * 1e12, data * 1e12))?;
                out.push(Unseen {
                    label: format!("{} D {} contour interpolated at ({:.2} ps, {:.2} ps){whose}, t = {t:.2}", model.name, edge.name(), clock * 1e12, data * 1e12),
                    edge,
                    clock_slew: clock,
                    data_slew: data,
                    setup,
                    hold,
                    vary_setup: steep(|t| set.lookup(clock, data, t), t)?,
                    criterion,
                });
            }
        }
    }
    Ok(out)
}

/// Contour rows and constraint-table rows, which both gate, and the rows of contours the
/// job leaves out, which are reported with the key of their pending row.
pub struct Outcome {
    pub contour_rows: Vec<Row>,
    pub table_rows: Vec<Row>,
    pub left_out_rows: Vec<(String, Row)>,
}

pub fn run(job: &Job, build: &Path, runner: &Runner) -> Result<Outcome> {
    let paths = characterise::kit_paths(job)?;
    let setting = characterise::setting(job, &paths)?;
    let limits = search::SearchLimits::default();
    let mut rows = Vec::new();
    let mut table_rows = Vec::new();
    let mut left_out_rows = Vec::new();
    let from_paths = path_pairs(job, build)?;
    for name in &job.cells {
        let desc = CellDesc::load(&Path::new("cells").join(format!("{name}.toml")))?;
        let latch = desc.kind == "latch";
        if desc.kind != "flip_flop" && !latch {
            continue;
        }
        let model = crate::output::read_model(build, name)?;
        let subckt = crate::netlist::read(&paths.spice, name)?;

        // contour points, one deck a slew pair
        let unseen = unseen_points(job, &model, &from_paths)?;
        let mut pairs: Vec<(f64, f64)> = Vec::new();
        for point in &unseen {
            if !pairs.iter().any(|p| *p == (point.clock_slew, point.data_slew)) {
                pairs.push((point.clock_slew, point.data_slew));
            }
        }
        let mut decks = Vec::new();
        let mut groups = Vec::new();
        for &(clock, data) in &pairs {
            let mine: Vec<(usize, &Unseen)> = unseen.iter().enumerate().filter(|(_, p)| (p.clock_slew, p.data_slew) == (clock, data)).collect();
            let searches: Vec<search::PointSearch> = mine
                .iter()
                .map(|(id, p)| {
                    let (fixed, centre) = if p.vary_setup { (p.hold, p.setup) } else { (p.setup, p.hold) };
                    search::PointSearch {
                        id: *id,
                        edge: p.edge,
                        vary_setup: p.vary_setup,
                        fixed,
                        bracket: [centre - BRACKET, centre + BRACKET],
                        wide: [centre - WIDE, centre + WIDE],
                        criterion: p.criterion,
                    }
                })
                .collect();
            decks.push(if latch {
                crate::characterise::latch::point_search_deck(&setting, &subckt, clock, data, &searches, &limits)?
            } else {
                constraint::point_search_deck(&setting, &subckt, clock, data, &searches, &limits)?
            });
            groups.push(mine);
        }

        // setup and hold at the test pairs the characteriser drew after its grid was final,
        // in the same decks, so the cache answers them where the job ran the kit's netlist
        let table_arcs: Vec<&crate::model::ArcModel> = model.arcs.iter().filter(|a| a.timing_type.starts_with("setup") || a.timing_type.starts_with("hold")).collect();
        let bench = constraint_grid::Bench::of(&desc.kind)?;

        let mut tested = Vec::new();
        if let Some(arc) = table_arcs.first() {
            let table = arc.tables.first().ok_or_else(|| anyhow!("{name}: {} has no table", arc.timing_type))?;
            let (clocks, datas) = (table.index_1.clone(), table.index_2.clone());
            let set = constraint_grid::PairSet::from_points(&model.constraints);
            let table_pairs = constraint_grid::test_pairs(&clocks, &datas, job)?;
            // the characteriser's own searches, with its retries from wider brackets
            tested = constraint_grid::search(bench, &setting, &subckt, runner, &clocks, &datas, &set, &table_pairs, &limits)?;
        }

        let outputs = runner.run(&decks);
        let mut outputs = outputs.into_iter();
        for mine in &groups {
            let output = outputs.next().unwrap()?;
            for (id, point) in mine {
                let line = output
                    .records
                    .iter()
                    .find(|r| r.kind == "vpoint" && r.fields.get("id") == Some(&id.to_string()))
                    .ok_or_else(|| anyhow!("no result line for unseen point {id}"))?;
                let predicted = if point.vary_setup { point.setup } else { point.hold };
                let what = format!("{}, {} by search", point.label, if point.vary_setup { "setup" } else { "hold" });
                if !line.flag("ok")? {
                    let row = Row { what: format!("{what} (search failed)"), predicted, measured: f64::NAN, passed: false };
                    if job.contours.as_ref().is_some_and(|c| c.leaves_out(name, point.edge.name())) {
                        left_out_rows.push((format!("left_out:contour:{name}:{}", point.edge.name()), row));
                    } else {
                        rows.push(row);
                    }
                    continue;
                }
                let measured = line.value("value")?;
                let row = Row { what, predicted, measured, passed: within_constraint_bound(predicted, measured) };
                if job.contours.as_ref().is_some_and(|c| c.leaves_out(name, point.edge.name())) {
                    left_out_rows.push((format!("left_out:contour:{name}:{}", point.edge.name()), row));
                } else {
                    rows.push(row);
                }
            }
        }
        for ((clock, data), result) in tested {
            let values = result.ok().map(|m| m.values());
            for arc in &table_arcs {
                for table in &arc.tables {
                    let k = constraint_grid::TABLES
                        .iter()
                        .position(|(kind, name)| arc.timing_type.starts_with(kind) && *name == table.name)
                        .ok_or_else(|| anyhow!("{name}: no search fills {} {}", arc.timing_type, table.name))?;
                    let predicted = crate::table::lookup(table, clock, data)?;
                    let what = format!("{name} {} {} at clock slew {:.1} ps, data slew {:.1} ps", arc.timing_type, table.name, clock * 1e12, data * 1e12);
                    table_rows.push(match values {
                        Some(values) => Row { what, predicted, measured: values[k], passed: within_constraint_bound(predicted, values[k]) },
                        None => Row { what: format!("{what} (search failed)"), predicted, measured: f64::NAN, passed: false },
                    });
                }
            }
        }
    }
    Ok(Outcome { contour_rows: rows, table_rows, left_out_rows })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seeded_t_avoids_visited_points() {
        let visited = [0.0, 0.3, 0.7, 1.0];
        let drawn = seeded_t(7, &visited);
        assert_eq!(drawn.len(), 2);
        assert!(drawn.iter().all(|t| visited.iter().all(|v| (v - t).abs() > 1e-3) && *t > 0.0 && *t < 1.0));
        assert_eq!(seeded_t(7, &visited), drawn);
    }
}
