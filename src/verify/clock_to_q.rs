//! tpcq and tccq (and the latch's tpdq and tcdq) at the seeded points off the grid: one
//! point inside every final grid cell, drawn with the job's seed after the grid was final.

use super::{within_arc_bound, Row};
use crate::cell::CellDesc;
use crate::characterise::{self, nldm};
use crate::job::Job;
use crate::spice::Runner;
use anyhow::{anyhow, Result};
use std::path::Path;

/// Timing types whose delays are clock-to-Q or latch D-to-Q figures.
fn sequential_arc(desc: &CellDesc, timing_type: &str) -> bool {
    desc.kind != "combinational" && (timing_type == "rising_edge" || timing_type == "falling_edge" || timing_type == "combinational")
}

pub fn run(job: &Job, build: &Path, runner: &Runner) -> Result<Vec<Row>> {
    let paths = characterise::kit_paths(job)?;
    let setting = characterise::setting(job, &paths)?;
    let mut rows = Vec::new();
    for name in &job.cells {
        let desc = CellDesc::load(&Path::new("cells").join(format!("{name}.toml")))?;
        let model = crate::output::read_model(build, name)?;
        let subckt = crate::netlist::read(&paths.spice, name)?;
        for (k, arc_desc) in desc.arcs.iter().enumerate() {
            if arc_desc.pass.is_some() || !sequential_arc(&desc, &arc_desc.timing_type) {
                continue;
            }
            let Some(arc) = model.arcs.iter().find(|a| a.related_pin == arc_desc.related_pin && a.pin == arc_desc.pin && a.timing_type == arc_desc.timing_type) else {
                continue;
            };
            let first = arc.tables.first().ok_or_else(|| anyhow!("{name}: arc without tables"))?;
            let grid = nldm::Grid { slews: first.index_1.clone(), loads: first.index_2.clone() };
            let drawn = nldm::test_points(&grid, job.seed.wrapping_add(k as u64));
            let side = arc_desc.side_states.first().cloned().unwrap_or_default();
            let bench = nldm::bench_for(&desc, arc_desc, &side)?;
            // the same deck text as the characteriser's test points, so where the job ran the
            // kit netlist the cache answers, and where it named another netlist this runs
            let deck = nldm::deck(&setting, &subckt, &desc, arc_desc, &bench, &drawn, "test points")?;
            let output = runner.run(std::slice::from_ref(&deck)).pop().unwrap()?;
            let measured = nldm::read_points(&output.records, &bench, drawn.len())?;
            let derate = setting.conditions.slew_derate_from_library;
            for (&(x, y), m) in drawn.iter().zip(&measured) {
                let label = |figure: &str| format!("{name} {} to {} {figure} at slew {:.1} ps, load {:.3} fF", arc.related_pin, arc.pin, x * 1e12, y * 1e15);
                for table in &arc.tables {
                    let t = nldm::TABLES.iter().position(|n| *n == table.name).ok_or_else(|| anyhow!("unknown table {}", table.name))?;
                    let scale = if table.name.ends_with("transition") { 1.0 / derate } else { 1.0 };
                    let predicted = crate::table::lookup(table, x, y)?;
                    let direct = m.values[t] * scale;
                    rows.push(Row { what: label(&table.name), predicted, measured: direct, passed: within_arc_bound(predicted, direct) });
                }
                if let Some(figure) = &arc.contamination {
                    let predicted = nldm::contamination_delay(arc, x, y)?;
                    let direct = m.values[0].min(m.values[2]);
                    rows.push(Row { what: label(figure), predicted, measured: direct, passed: within_arc_bound(predicted, direct) });
                }
            }
        }
    }
    Ok(rows)
}
