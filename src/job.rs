//! Jobs (jobs/*.toml): which cells to characterise, on which grids, with which seed.

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Job {
    pub name: String,
    pub seed: u64,
    pub pdk: String,
    pub library: String,
    pub corner: String,
    /// section of the combined model library
    pub section: String,
    pub cells: Vec<String>,
    pub tables: TableGrid,
    pub constraints: ConstraintGrid,
    pub capacitance: CapacitanceSetting,
    /// slew pairs at which setup-hold contours are traced
    #[serde(default)]
    pub contours: Option<ContourPairs>,
    /// netlist files that replace the kit's subcircuit, by cell
    #[serde(default)]
    pub netlists: BTreeMap<String, PathBuf>,
    /// limit the job to these parts of each cell: tables, capacitance, constraints
    #[serde(default)]
    pub only: Vec<String>,
    /// test paths' figures that miss their direct runs, as "PATH:FIGURE", each with its row
    /// in signoff/pending; `eptick verify paths` reports them and does not fail on them
    #[serde(default)]
    pub path_misses: Vec<String>,
    /// counts the run and the direct checks are held to; a job without one is not held
    #[serde(default)]
    pub budget: Option<Budget>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TableGrid {
    pub slews: usize,
    pub loads: usize,
    /// seconds
    pub first_slew: f64,
    /// farads
    pub first_load: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ConstraintGrid {
    /// seconds
    pub clock_slews: Vec<f64>,
    pub data_slews: Vec<f64>,
    /// Q load during the searches, farads
    pub load: f64,
    /// seeded slew pairs drawn inside the refined grid to test its tables
    #[serde(default = "default_test_pairs")]
    pub test_pairs: usize,
    /// (clock, data) slew pairs at which the tables are tested besides the seeded ones
    #[serde(default)]
    pub verify_pairs: Vec<[f64; 2]>,
    /// values an axis at most: refinement stops there, and an arc whose centres still miss
    /// is left out
    pub cap: usize,
    /// (clock, data) slew pairs whose surrounding grid cells the report follows round by
    /// round, with the centre errors of the cells that hold each pair
    #[serde(default)]
    pub followed: Vec<[f64; 2]>,
}

fn default_test_pairs() -> usize {
    4
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ContourPairs {
    /// seconds; every clock slew with every data slew
    pub clock_slews: Vec<f64>,
    pub data_slews: Vec<f64>,
    /// (clock, data) slew pairs between the traced ones at which `eptick verify contour`
    /// checks the interpolated contour
    #[serde(default)]
    pub verify_pairs: Vec<[f64; 2]>,
    /// contours traced and checked but left out of contours.csv and the second Liberty,
    /// as "CELL:EDGE", each with its row in signoff/pending
    #[serde(default)]
    pub left_out: Vec<String>,
    /// path descriptions whose own clock and D slews, from the written library, are
    /// further unseen pairs of the capturing cell's contours
    #[serde(default)]
    pub paths: Vec<PathBuf>,
}

impl ContourPairs {
    pub fn leaves_out(&self, cell: &str, edge: &str) -> bool {
        self.left_out.iter().any(|entry| *entry == format!("{cell}:{edge}"))
    }
}

/// Every deck is counted, whether ngspice ran it or the cache answered it.
#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq)]
#[serde(try_from = "toml::Table")]
pub struct Budget {
    /// decks and transients of `eptick run` or `eptick characterise`
    pub decks: u64,
    pub transients: u64,
    /// transients of `eptick second` and the four verify commands together
    pub direct_transients: u64,
}

const BUDGET_KEYS: [&str; 3] = ["decks", "transients", "direct_transients"];

// The table is read by hand so that an error names the key, which serde's own messages do not.
impl TryFrom<toml::Table> for Budget {
    type Error = String;

    fn try_from(table: toml::Table) -> std::result::Result<Budget, String> {
        if let Some(key) = table.keys().find(|key| !BUDGET_KEYS.contains(&key.as_str())) {
            return Err(format!("budget.{key} is not a budget key ({})", BUDGET_KEYS.join(", ")));
        }
        let count = |key: &str| match table.get(key) {
            Some(toml::Value::Integer(value)) if *value >= 0 => Ok(*value as u64),
            Some(value) => Err(format!("budget.{key} = {value} is not a count (a whole number, zero or more)")),
            None => Err(format!("budget.{key} is missing")),
        };
        Ok(Budget { decks: count("decks")?, transients: count("transients")?, direct_transients: count("direct_transients")? })
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CapacitanceSetting {
    /// seconds
    pub slew: f64,
}

/// The default job, compiled into the binary.
pub const DEFAULT: &str = include_str!("../jobs/default.toml");

impl Job {
    pub fn parse(text: &str, origin: &str) -> Result<Job> {
        let job: Job = toml::from_str(text).map_err(|e| anyhow!("{origin}: {e}"))?;
        job.check().with_context(|| origin.to_string())?;
        Ok(job)
    }

    pub fn load(path: &Path) -> Result<Job> {
        let text = std::fs::read_to_string(path).with_context(|| format!("job {}", path.display()))?;
        Job::parse(&text, &path.display().to_string())
    }

    pub fn check(&self) -> Result<()> {
        if self.cells.is_empty() {
            bail!("the job names no cells");
        }
        if self.tables.slews < 2 || self.tables.loads < 2 {
            bail!("a table grid needs at least 2 values an axis");
        }
        if !(self.tables.first_slew > 0.0 && self.tables.first_load > 0.0) {
            bail!("the first slew and load must be positive");
        }
        for (name, axis) in [("clock_slews", &self.constraints.clock_slews), ("data_slews", &self.constraints.data_slews)] {
            if axis.is_empty() || axis.windows(2).any(|w| !(w[1] > w[0])) || axis[0] <= 0.0 {
                bail!("constraints.{name} must be positive and rising");
            }
        }
        let longest = self.constraints.clock_slews.len().max(self.constraints.data_slews.len());
        if self.constraints.cap < 2 || self.constraints.cap < longest {
            bail!("constraints.cap = {} is fewer values than an axis starts with ({longest}), or fewer than 2", self.constraints.cap);
        }
        if let Some(pairs) = &self.contours {
            for (name, axis) in [("clock_slews", &pairs.clock_slews), ("data_slews", &pairs.data_slews)] {
                if axis.is_empty() || axis.windows(2).any(|w| !(w[1] > w[0])) || axis[0] <= 0.0 {
                    bail!("contours.{name} must be positive and rising");
                }
            }
        }
        for part in &self.only {
            if !["tables", "capacitance", "constraints", "contours", "pulse_width"].contains(&part.as_str()) {
                bail!("only = {part:?} is not tables, capacitance, constraints, contours or pulse_width");
            }
        }
        Ok(())
    }

    pub fn wants(&self, part: &str) -> bool {
        self.only.is_empty() || self.only.iter().any(|p| p == part)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_job_reads() {
        let job = Job::parse(DEFAULT, "default").unwrap();
        assert!(job.cells.iter().any(|c| c == "sky130_fd_sc_hd__dfxtp_1"));
    }

    #[test]
    fn garbled_and_missing_fail() {
        assert!(Job::parse("name = \"x\"", "short").is_err());
        let bad = DEFAULT.replace("seed =", "sead =");
        assert!(Job::parse(&bad, "misspelt").is_err());
        let falling = DEFAULT.replace("clock_slews = [1.0e-11, 5.0e-10, 1.5e-9]", "clock_slews = [1.0e-11, 1.5e-9, 5.0e-10]");
        assert_ne!(falling, DEFAULT, "the default job's clock slews changed; update this test");
        assert!(Job::parse(&falling, "falling").is_err());
    }

    #[test]
    fn the_cap_is_at_least_the_starting_axis() {
        let job = Job::parse(DEFAULT, "default").unwrap();
        assert_eq!(job.constraints.cap, 13);
        assert_eq!(Job::load(Path::new("jobs/ci.toml")).unwrap().constraints.cap, 9);
        // three values an axis: a cap of 3 holds them, one of 2 does not
        let three = DEFAULT.replace("cap = 13", "cap = 3");
        assert_ne!(three, DEFAULT, "the default job's cap changed; update this test");
        assert!(Job::parse(&three, "three").is_ok());
        assert!(Job::parse(&DEFAULT.replace("cap = 13", "cap = 2"), "two").is_err());
        assert!(Job::parse(&DEFAULT.replace("cap = 13\n", ""), "missing").is_err());
        assert!(Job::parse(&DEFAULT.replace("cap = 13", "cap = \"13\""), "garbled").is_err());
    }

    const BUDGET: &str = "\n[budget]\ndecks = 200\ntransients = 16000\ndirect_transients = 3000\n";

    #[test]
    fn the_budget_is_optional() {
        assert_eq!(Job::parse(DEFAULT, "default").unwrap().budget, None);
        let held = Job::parse(&format!("{DEFAULT}{BUDGET}"), "held").unwrap();
        assert_eq!(held.budget, Some(Budget { decks: 200, transients: 16000, direct_transients: 3000 }));
        let ci = Job::load(Path::new("jobs/ci.toml")).unwrap();
        assert_eq!(ci.budget, Some(Budget { decks: 200, transients: 16000, direct_transients: 3000 }));
    }

    #[test]
    fn a_bad_budget_names_the_file_and_key() {
        for (key, from, to) in [
            ("decks", "decks = 200", "decks = -1"),
            ("transients", "transients = 16000", "transients = \"16k\""),
            ("direct_transients", "direct_transients = 3000", "direct_transients = 3000.5"),
            ("transients", "transients = 16000\n", ""),
            ("decks_cached", "decks = 200", "decks = 200\ndecks_cached = 10"),
        ] {
            let text = format!("{DEFAULT}{}", BUDGET.replacen(from, to, 1));
            let error = format!("{:#}", Job::parse(&text, "jobs/nokit.toml").unwrap_err());
            assert!(error.starts_with("jobs/nokit.toml: "), "{error}");
            assert!(error.contains(&format!("budget.{key} ")), "budget.{key} is not named in {error}");
        }
    }
}
