//! Deck and transient counts held to the job's budget.
//!
//! `eptick run` and `eptick characterise` hold their own counts to the job's decks and
//! transients. The direct checks each leave their counts in `build/counts/`, and `eptick budget`
//! adds them up against the job's `direct_transients`. Every figure is a count, never a time.

use crate::job::Budget;
use crate::spice::Runner;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;

#[derive(Debug, Clone, Copy, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Counts {
    pub decks: u64,
    pub transients: u64,
}

/// The count files of the direct checks, in the order `make check` runs them.
pub const DIRECT: [&str; 5] = ["second", "verify_clock_to_q", "verify_contour", "verify_rings", "verify_paths"];

pub const CHARACTERISE: &str = "characterise";

impl Counts {
    /// Decks that ngspice ran and decks the cache answered, as `Runner::summary` counts them.
    pub fn of(runner: &Runner) -> Counts {
        let run = runner.decks_run.load(Ordering::SeqCst);
        let cached = runner.decks_cached.load(Ordering::SeqCst);
        Counts { decks: (run + cached) as u64, transients: runner.transients.load(Ordering::SeqCst) as u64 }
    }

    pub fn line(&self) -> String {
        format!("{} decks, {} transients", self.decks, self.transients)
    }
}

pub fn counts_path(build: &Path, name: &str) -> PathBuf {
    build.join("counts").join(format!("{name}.toml"))
}

pub fn write(build: &Path, name: &str, counts: &Counts) -> Result<()> {
    let path = counts_path(build, name);
    std::fs::create_dir_all(path.parent().unwrap())?;
    let text = toml::to_string(counts)?;
    std::fs::write(&path, text).with_context(|| path.display().to_string())
}

/// A command takes its own count file away first, so that one left by an earlier run cannot
/// stand in for a run that stopped before its decks.
pub fn remove(build: &Path, name: &str) -> Result<()> {
    remove_stale(&counts_path(build, name))
}

pub fn remove_stale(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("{}: cannot remove the old file", path.display())),
        _ => Ok(()),
    }
}

pub fn read(build: &Path, name: &str) -> Result<Counts> {
    let path = counts_path(build, name);
    let text = std::fs::read_to_string(&path).with_context(|| format!("{}: no counts, so the command did not run its decks", path.display()))?;
    toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

/// The characterisation against the job's decks and transients: the line to print, or the
/// error naming every figure past its budget.
pub fn hold_characterisation(counts: &Counts, budget: Option<&Budget>) -> Result<String> {
    let Some(budget) = budget else {
        return Ok(format!("budget: {}, not held, because the job sets no budget", counts.line()));
    };
    let mut past = Vec::new();
    if counts.decks > budget.decks {
        past.push(format!("{} decks against the job's {}", counts.decks, budget.decks));
    }
    if counts.transients > budget.transients {
        past.push(format!("{} transients against the job's {}", counts.transients, budget.transients));
    }
    if !past.is_empty() {
        bail!("budget: {}", past.join(", "));
    }
    Ok(format!("budget: {} decks and {} transients, within the job's {} and {}", counts.decks, counts.transients, budget.decks, budget.transients))
}

/// The direct checks' transients together against the job's `direct_transients`.
pub fn hold_direct(total: &Counts, budget: Option<&Budget>) -> Result<String> {
    let Some(budget) = budget else {
        return Ok(format!("budget: the direct checks come to {}, not held, because the job sets no budget", total.line()));
    };
    if total.transients > budget.direct_transients {
        bail!("budget: the direct checks come to {} transients against the job's {}", total.transients, budget.direct_transients);
    }
    Ok(format!("budget: the direct checks come to {} transients, within the job's {}", total.transients, budget.direct_transients))
}

pub struct Sheet {
    pub lines: Vec<String>,
    pub problems: Vec<String>,
}

/// Every count file of a build with the direct checks' sum, held to the budget. A missing or
/// garbled file is a problem, and the sum is then neither printed nor held.
pub fn sheet(build: &Path, budget: Option<&Budget>) -> Sheet {
    let mut lines = vec![format!("counts in {}:", build.join("counts").display())];
    let mut held = Vec::new();
    let mut problems = Vec::new();
    let row = |name: &str, counts: &Counts| format!("  {name:<18} {:>6} decks {:>7} transients", counts.decks, counts.transients);

    // the characterisation
    match read(build, CHARACTERISE) {
        Ok(counts) => {
            lines.push(row(CHARACTERISE, &counts));
            match hold_characterisation(&counts, budget) {
                Ok(line) => held.push(line),
                Err(error) => problems.push(error.to_string()),
            }
        }
        Err(error) => {
            lines.push(format!("  {CHARACTERISE:<18} missing or garbled"));
            problems.push(format!("{error:#}"));
        }
    }

    // the direct checks
    let mut total = Counts::default();
    let mut complete = true;
    for name in DIRECT {
        match read(build, name) {
            Ok(counts) => {
                lines.push(row(name, &counts));
                total.decks += counts.decks;
                total.transients += counts.transients;
            }
            Err(error) => {
                lines.push(format!("  {name:<18} missing or garbled"));
                problems.push(format!("{error:#}"));
                complete = false;
            }
        }
    }
    if complete {
        lines.push(row("direct checks", &total));
        match hold_direct(&total, budget) {
            Ok(line) => held.push(line),
            Err(error) => problems.push(error.to_string()),
        }
    }

    lines.extend(held);
    Sheet { lines, problems }
}

#[cfg(test)]
mod tests {
    use super::*;

    const BUDGET: Budget = Budget { decks: 200, transients: 16000, direct_transients: 3000 };

    fn counts(decks: u64, transients: u64) -> Counts {
        Counts { decks, transients }
    }

    #[test]
    fn the_characterisation_at_and_just_past_its_budget() {
        assert!(hold_characterisation(&counts(200, 16000), Some(&BUDGET)).is_ok());

        let decks = hold_characterisation(&counts(201, 16000), Some(&BUDGET)).unwrap_err().to_string();
        assert_eq!(decks, "budget: 201 decks against the job's 200");

        let transients = hold_characterisation(&counts(200, 16001), Some(&BUDGET)).unwrap_err().to_string();
        assert_eq!(transients, "budget: 16001 transients against the job's 16000");

        let both = hold_characterisation(&counts(201, 16001), Some(&BUDGET)).unwrap_err().to_string();
        assert_eq!(both, "budget: 201 decks against the job's 200, 16001 transients against the job's 16000");
    }

    #[test]
    fn a_job_without_a_budget_is_not_held_and_says_so() {
        let line = hold_characterisation(&counts(90000, 900000), None).unwrap();
        assert!(line.contains("not held"), "{line}");
        let line = hold_direct(&counts(900, 90000), None).unwrap();
        assert!(line.contains("not held"), "{line}");
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("eptick-budget-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    /// A build whose direct checks come to `last + 2400` transients.
    fn build_with(name: &str, last: u64) -> PathBuf {
        let build = scratch(name);
        write(&build, CHARACTERISE, &counts(134, 11897)).unwrap();
        for (index, check) in DIRECT.iter().enumerate() {
            let transients = if index + 1 == DIRECT.len() { last } else { 600 };
            write(&build, check, &counts(10, transients)).unwrap();
        }
        build
    }

    #[test]
    fn the_direct_sum_at_and_just_past_its_budget() {
        let at = build_with("at", 600);
        let sheet = sheet(&at, Some(&BUDGET));
        assert!(sheet.problems.is_empty(), "{:?}", sheet.problems);
        assert!(sheet.lines.iter().any(|l| l.contains("direct checks") && l.contains("50 decks") && l.contains("3000 transients")), "{:?}", sheet.lines);

        let past = build_with("past", 601);
        let sheet = super::sheet(&past, Some(&BUDGET));
        assert_eq!(sheet.problems, vec!["budget: the direct checks come to 3001 transients against the job's 3000".to_string()]);
        std::fs::remove_dir_all(&at).ok();
        std::fs::remove_dir_all(&past).ok();
    }

    #[test]
    fn a_missing_count_file_fails() {
        let build = build_with("missing", 0);
        std::fs::remove_file(counts_path(&build, "verify_rings")).unwrap();
        let sheet = sheet(&build, Some(&BUDGET));
        assert_eq!(sheet.problems.len(), 1, "{:?}", sheet.problems);
        assert!(sheet.problems[0].contains("verify_rings.toml"), "{:?}", sheet.problems);
        assert!(!sheet.lines.iter().any(|l| l.contains("direct checks")), "no sum without every file");

        remove(&build, CHARACTERISE).unwrap();
        assert_eq!(super::sheet(&build, Some(&BUDGET)).problems.len(), 2);
        std::fs::remove_dir_all(&build).ok();
    }

    #[test]
    fn a_garbled_count_file_fails() {
        let build = build_with("garbled", 0);
        for text in ["decks = 10\ntransients = -5\n", "decks = 10\n", "decks = 10\ntransients = 5\nwall = 3\n", "decks: 10, transients: 5\n"] {
            std::fs::write(counts_path(&build, "second"), text).unwrap();
            let sheet = sheet(&build, Some(&BUDGET));
            assert_eq!(sheet.problems.len(), 1, "{text:?}: {:?}", sheet.problems);
            assert!(sheet.problems[0].contains("second.toml"), "{:?}", sheet.problems);
        }
        std::fs::remove_dir_all(&build).ok();
    }
}
