//! Files a characterisation leaves behind: models, the library and the report.

use crate::cell::CellDesc;
use crate::characterise::{self, CellResult, FIT_AGREEMENT};
use crate::job::Job;
use crate::model::CellModel;
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub fn library_path(build: &Path) -> PathBuf {
    build.join("lib/tt/eptick_tt_025C_1v80.lib")
}

pub fn write_models(build: &Path, results: &[CellResult]) -> Result<()> {
    let folder = build.join("models");
    std::fs::create_dir_all(&folder)?;
    for result in results {
        let path = folder.join(format!("{}.json", result.model.name));
        std::fs::write(&path, serde_json::to_string_pretty(&result.model)?).with_context(|| path.display().to_string())?;
    }
    Ok(())
}

/// Rewrite the library from the models on disk, so a change to the writer needs no ngspice.
pub fn write_library(build: &Path, job: &Job) -> Result<()> {
    let paths = characterise::kit_paths(job)?;
    let conditions = crate::kit::read_conditions(&paths.lib)?;
    let mut cells = Vec::new();
    for name in &job.cells {
        let desc = CellDesc::load(&Path::new("cells").join(format!("{name}.toml")))?;
        let path = build.join("models").join(format!("{name}.json"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("model {}", path.display()))?;
        let model: CellModel = serde_json::from_str(&text).with_context(|| format!("model {}", path.display()))?;
        if model.arcs.is_empty() && model.capacitances.is_empty() {
            continue;
        }
        cells.push((desc, model));
    }
    let text = crate::liberty::write::write_library(&format!("eptick_{}__{}", job.library, job.corner), &conditions, &cells)?;
    let path = library_path(build);
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, text).with_context(|| path.display().to_string())?;
    Ok(())
}

fn ps(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e12)
}

pub fn write_characterise_report(build: &Path, job: &Job, results: &[CellResult], summary: &str) -> Result<()> {
    let mut out = String::new();
    writeln!(out, "# Characterisation of job {}\n", job.name)?;
    writeln!(out, "Made by `eptick run` or `eptick characterise` on this job. {summary}.\n")?;
    for result in results {
        let model = &result.model;
        writeln!(out, "## {}\n", model.name)?;
        for note in &result.notes {
            writeln!(out, "- {note}")?;
        }
        for cap in &model.capacitances {
            writeln!(out, "- pin {} capacitance: rise {:.4} fF, fall {:.4} fF", cap.pin, cap.rise * 1e15, cap.fall * 1e15)?;
        }
        writeln!(out)?;
        for arc in &model.arcs {
            if arc.test_points.is_empty() {
                continue;
            }
            let worst = arc
                .test_points
                .iter()
                .map(|p| ((p.predicted - p.measured).abs() / p.measured.abs(), (p.predicted - p.measured).abs(), p))
                .fold(None, |best: Option<(f64, f64, _)>, item| match best {
                    Some(b) if b.0 >= item.0 => Some(b),
                    _ => Some(item),
                })
                .unwrap();
            let beyond = arc
                .test_points
                .iter()
                .filter(|p| (p.predicted - p.measured).abs() > (0.05 * p.measured.abs()).max(2e-12))
                .count();
            writeln!(
                out,
                "{} to {} ({}): {} test points, worst {:.2} % ({} ps) in {} at slew {} ps, load {:.2} fF; {} beyond 5 % and 2 ps",
                arc.related_pin,
                arc.pin,
                arc.timing_type,
                arc.test_points.len(),
                worst.0 * 100.0,
                ps(worst.1),
                worst.2.table,
                ps(worst.2.x),
                worst.2.y * 1e15,
                beyond
            )?;
            writeln!(out, "  grid: {} slews by {} loads\n", arc.tables[0].index_1.len(), arc.tables[0].index_2.len())?;
        }
        if !model.constraints.is_empty() {
            writeln!(out, "| D edge | clock slew ps | data slew ps | tcq0 ps | tm ps | setup ps | fit setup ps | search less fit ps | pushout ps | hold ps | transients |")?;
            writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|")?;
            for p in &model.constraints {
                let gap = p.setup - p.fit_setup;
                writeln!(
                    out,
                    "| {} | {} | {} | {} | {} | {} | {} | {}{} | {} | {} | {} |",
                    p.edge,
                    ps(p.clock_slew),
                    ps(p.data_slew),
                    ps(p.tcq0),
                    ps(p.tm),
                    ps(p.setup),
                    ps(p.fit_setup),
                    ps(gap),
                    if gap.abs() > FIT_AGREEMENT { " (over 2 ps)" } else { "" },
                    ps(p.pushout),
                    ps(p.hold),
                    p.transients
                )?;
            }
            writeln!(out)?;
        }
        for excluded in &model.excluded {
            writeln!(out, "Left out: {}. {}\n", excluded.what, excluded.reason)?;
        }
    }
    let path = build.join("reports/characterise.md");
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, out)?;
    Ok(())
}
