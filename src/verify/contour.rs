//! Contours and constraint tables at points the characteriser never measured: the
//! arc-length midpoints between visited contour points, two points drawn with the job's
//! seed, the contour interpolated at the job's verify pairs, and setup and hold at two
//! seeded slew pairs off the constraint grid. Each contour point is searched in the
//! variable tcq is sensitive to there, the other held at the model's value.

use super::{within_constraint_bound, Row};
use crate::cell::CellDesc;
use crate::characterise::{self, constraint, nldm::Seeded, ramp::Edge, search, search_edge};
use crate::contour::model::{ContourModel, ContourSet};
use crate::job::Job;
use crate::model::CellModel;
use crate::spice::Runner;
use anyhow::{anyhow, bail, Result};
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

pub fn unseen_points(job: &Job, model: &CellModel) -> Result<Vec<Unseen>> {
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

    // contours interpolated at the verify pairs
    let pairs = job.contours.as_ref().map(|c| c.verify_pairs.clone()).unwrap_or_default();
    for edge in [Edge::Rise, Edge::Fall] {
        let mine: Vec<_> = model.contours.iter().filter(|c| c.edge == edge.name()).cloned().collect();
        if mine.is_empty() || pairs.is_empty() {
            continue;
        }
        let criterion = mine.iter().map(|c| c.criterion).fold(f64::NEG_INFINITY, f64::max);
        let set = ContourSet::new(mine)?;
        for &[clock, data] in &pairs {
            for t in [0.25, 0.5, 0.75] {
                let (setup, hold) = set.lookup(clock, data, t)?;
                out.push(Unseen {
                    label: format!("{} D {} contour interpolated at ({:.0} ps, {:.0} ps), t = {t:.2}", model.name, edge.name(), clock * 1e12, data * 1e12),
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

/// Two slew pairs drawn inside the constraint grid, off its values on both axes.
pub fn seeded_pairs(seed: u64, clocks: &[f64], datas: &[f64]) -> Vec<(f64, f64)> {
    let mut random = Seeded::new(seed);
    let mut inside = |axis: &[f64]| {
        let i = (random.unit() * (axis.len() - 1) as f64) as usize;
        let u = 0.1 + 0.8 * random.unit();
        axis[i] + u * (axis[i + 1] - axis[i])
    };
    (0..2).map(|_| (inside(clocks), inside(datas))).collect()
}

/// Contour rows gate; the constraint tables between grid points are reported and listed
/// as misses, because the constraint grid does not gain slew points yet.
pub struct Outcome {
    pub contour_rows: Vec<Row>,
    pub table_rows: Vec<Row>,
    /// rows of contours the job leaves out, with the key of their pending row
    pub left_out_rows: Vec<(String, Row)>,
}

pub fn run(job: &Job, build: &Path, runner: &Runner) -> Result<Outcome> {
    let paths = characterise::kit_paths(job)?;
    let setting = characterise::setting(job, &paths)?;
    let limits = search::SearchLimits::default();
    let mut rows = Vec::new();
    let mut table_rows = Vec::new();
    let mut left_out_rows = Vec::new();
    for name in &job.cells {
        let desc = CellDesc::load(&Path::new("cells").join(format!("{name}.toml")))?;
        let latch = desc.kind == "latch";
        if desc.kind != "flip_flop" && !latch {
            continue;
        }
        let model = crate::output::read_model(build, name)?;
        let subckt = crate::netlist::read(&paths.spice, name)?;

        // contour points, one deck a slew pair
        let unseen = unseen_points(job, &model)?;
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

        // setup and hold off the constraint grid
        let clocks = &job.constraints.clock_slews;
        let datas = &job.constraints.data_slews;
        let has_tables = model.arcs.iter().any(|a| a.timing_type.starts_with("setup") || a.timing_type.starts_with("hold"));
        let off_grid = if has_tables { seeded_pairs(job.seed.wrapping_add(2000), clocks, datas) } else { vec![] };
        for &(clock, data) in &off_grid {
            decks.push(if latch {
                crate::characterise::latch::deck(&setting, &subckt, clock, data, &[Edge::Rise, Edge::Fall], &limits)?
            } else {
                constraint::deck(&setting, &subckt, clock, data, &[Edge::Rise, Edge::Fall], &limits, 0)?
            });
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
        for &(clock, data) in &off_grid {
            let output = outputs.next().unwrap()?;
            for arc in model.arcs.iter().filter(|a| a.timing_type.starts_with("setup") || a.timing_type.starts_with("hold")) {
                let setup = arc.timing_type.starts_with("setup");
                for table in &arc.tables {
                    let edge = if search_edge(setup, &table.name) == "rise" { Edge::Rise } else { Edge::Fall };
                    let point = if latch {
                        match crate::characterise::latch::read_edge(&output.records, edge, clock, data, &limits)? {
                            Ok(point) => point,
                            Err(failure) => bail!("{name}: search at ({clock:e}, {data:e}) failed: {failure}"),
                        }
                    } else {
                        match constraint::read_edge(&output.records, edge, clock, data, &limits)? {
                            Ok(point) => point,
                            Err(failure) => bail!("{name}: search at ({clock:e}, {data:e}) failed: {failure:?}"),
                        }
                    };
                    let measured = if setup { point.setup } else { point.hold };
                    let predicted = crate::table::lookup(table, clock, data)?;
                    table_rows.push(Row {
                        what: format!("{name} {} {} at clock slew {:.1} ps, data slew {:.1} ps", arc.timing_type, table.name, clock * 1e12, data * 1e12),
                        predicted,
                        measured,
                        passed: within_constraint_bound(predicted, measured),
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

    #[test]
    fn seeded_pairs_lie_off_the_grid() {
        let axis = [10e-12, 500e-12, 1500e-12];
        for (c, d) in seeded_pairs(130, &axis, &axis) {
            for v in [c, d] {
                assert!(v > axis[0] && v < axis[2] && !axis.iter().any(|a| (a - v).abs() < 1e-15));
            }
        }
    }
}
