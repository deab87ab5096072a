//! The pending check that CI runs after signoff. The pending list holds every figure not
//! met yet, one `KEY  reason` row each. We print it, and fail when an accuracy check stands
//! on it, when a row is garbled, when a listed miss or left-out part names a cell or contour
//! that a written library or contours.csv still holds, and when the listed misses and
//! left-out parts differ from the ones this build wrote.
//!
//! Rows of a miss or left-out part belong to the CI job's build unless their key starts with
//! `JOB_job:`, as `default_job:miss:setup_fit:...` for the default job's. A build is held to
//! its own job's rows only; the other jobs' rows are read for their form alone.

use crate::contour::model as contour_model;
use crate::liberty::parse;
use anyhow::{bail, ensure, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::{Path, PathBuf};

pub const USAGE: &str = "eptick pending LIST [--job NAME] --lib FILE [--lib FILE...] --contours CSV MISSES...";

/// The name of the CI job's signoff configuration; another job's is the job's own name.
pub const CI_SIGNOFF: &str = "eptick";

/// The first field of a row that belongs to another job than CI's ends so.
pub const JOB_SUFFIX: &str = "_job";

/// Every cell name in a key starts so.
pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

/// A library whose name ends so holds contour points.
const CONTOUR_SUFFIX: &str = "_contours";

#[derive(Debug, Clone, PartialEq)]
pub struct Arguments {
    pub list: PathBuf,
    pub libraries: Vec<PathBuf>,
    pub contours: PathBuf,
    pub misses: Vec<PathBuf>,
    /// the job whose build this is, where it is not the CI job
    pub job: Option<String>,
}

impl Arguments {
    pub fn parse(args: &[String]) -> Result<Arguments> {
        let mut libraries = Vec::new();
        let mut contours = None;
        let mut job = None;
        let mut plain = Vec::new();
        let mut args = args.iter();
        while let Some(arg) = args.next() {
            match arg.as_str() {
                "--lib" => libraries.push(PathBuf::from(args.next().with_context(|| format!("--lib needs a file\nusage: {USAGE}"))?)),
                "--contours" => {
                    let path = args.next().with_context(|| format!("--contours needs a file\nusage: {USAGE}"))?;
                    ensure!(contours.replace(PathBuf::from(path)).is_none(), "--contours is given twice\nusage: {USAGE}");
                }
                "--job" => {
                    let name = args.next().with_context(|| format!("--job needs a job name\nusage: {USAGE}"))?;
                    ensure!(!name.is_empty() && !name.starts_with('-') && !name.contains(':'), "--job {name:?} is not a job name\nusage: {USAGE}");
                    ensure!(job.replace(name.clone()).is_none(), "--job is given twice\nusage: {USAGE}");
                }
                other if other.starts_with("--") => bail!("unknown option {other}\nusage: {USAGE}"),
                other => plain.push(PathBuf::from(other)),
            }
        }
        ensure!(!plain.is_empty(), "no pending list is given\nusage: {USAGE}");
        let list = plain.remove(0);
        ensure!(!libraries.is_empty(), "no library is given\nusage: {USAGE}");
        let contours = contours.with_context(|| format!("no contours.csv is given\nusage: {USAGE}"))?;
        ensure!(!plain.is_empty(), "no misses file of this build is given\nusage: {USAGE}");
        Ok(Arguments { list, libraries, contours, misses: plain, job })
    }
}

/// One row of the pending list or of a misses file.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
    pub text: String,
}

/// The rows of a list, past blank lines and `#` comments.
pub fn rows(text: &str) -> Vec<Row> {
    text.lines()
        .enumerate()
        .filter_map(|(index, line)| {
            let text = line.trim();
            if text.is_empty() || text.starts_with('#') {
                return None;
            }
            let (key, reason) = text.split_once(char::is_whitespace).unwrap_or((text, ""));
            Some(Row { line: index + 1, key: key.into(), reason: reason.trim().into(), text: text.into() })
        })
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub path: String,
    /// a library of contour points
    pub contours: bool,
    pub cells: BTreeSet<String>,
}

/// What this build wrote.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Built {
    pub libraries: Vec<Library>,
    /// cell and D edge of every contour in contours.csv
    pub contours: BTreeSet<(String, String)>,
    /// every key of the misses files, with its line
    pub misses: BTreeMap<String, String>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Problem {
    Accuracy { key: String },
    Garbled { line: usize, key: String, why: String },
    /// a listed miss or left-out part of a cell or contour that a written file holds
    Written { key: String, what: String, place: String },
    /// signoff's row for a cell left out, while the main library holds the cell
    Stale { key: String, cell: String, place: String },
    Unlisted { found: String },
    Gone { key: String },
}

impl fmt::Display for Problem {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Problem::Accuracy { key } => write!(f, "{key}: an accuracy check stands on the pending list"),
            Problem::Garbled { line, key, why } => write!(f, "{key} (line {line}): garbled, {why}"),
            Problem::Written { key, what, place } => {
                write!(f, "{key}: {what} stands in {place}, and a listed miss or left-out part must be absent from every written file")
            }
            Problem::Stale { key, cell, place } => write!(f, "{key}: stale, {cell} stands in {place} (remove the row)"),
            Problem::Unlisted { found } => write!(f, "found by this build but not listed: {found}"),
            Problem::Gone { key } => write!(f, "{key}: listed, and this build no longer shows it (remove the row)"),
        }
    }
}

/// A full kit cell name, such as sky130_fd_sc_hd__dfxtp_1.
pub fn is_cell(name: &str) -> bool {
    let Some(rest) = name.strip_prefix(CELL_PREFIX) else { return false };
    rest.starts_with(|c: char| c.is_ascii_lowercase())
        && !rest.ends_with('_')
        && rest.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
}

/// signoff's arcs, reference and goals, anything of the kit medians, and our verify rows.
pub fn is_accuracy(key: &str) -> bool {
    let fields: Vec<&str> = key.split(':').collect();
    let check = fields.get(1).copied().unwrap_or("");
    key.contains("kit_median") || fields[0] == "verify" || check == "arcs" || check == "goals" || check.starts_with("reference")
}

/// What a miss or left-out key names.
#[derive(Debug, Clone, PartialEq)]
enum Part<'a> {
    /// an arc, a table or a figure of the cell, or the whole cell
    Cell(&'a str),
    /// a contour of the cell, by D edge
    Contour(&'a str, &'a str),
    /// a figure of a test path, which no library holds
    Path,
    /// a second calculation that direct runs showed wrong where the cell's table stands
    Law,
}

/// Reads `miss:CHECK:CELL[:ITEM...]`, `left_out:WHAT:CELL[:ITEM...]` or
/// `miss:verify_paths:PATH:FIGURE`, holding the forms in use to their field counts.
fn part(key: &str) -> std::result::Result<Part<'_>, String> {
    let fields: Vec<&str> = key.split(':').collect();
    if fields.len() < 3 {
        return Err(format!("{} fields where a miss or left-out key needs at least 3", fields.len()));
    }
    if fields.iter().any(|f| f.is_empty()) {
        return Err("a field is empty".into());
    }
    if (fields[0], fields[1]) == ("miss", "verify_paths") {
        if fields.len() != 4 {
            return Err(format!("{} fields where miss:verify_paths keys have 4", fields.len()));
        }
        return Ok(Part::Path);
    }
    let cell = fields[2];
    if !is_cell(cell) {
        return Err(format!("{cell:?} is not a cell name"));
    }
    let form = match (fields[0], fields[1]) {
        ("left_out", "cell") => Some((3, None)),
        ("left_out", "arc") => Some((4, None)),
        ("left_out", "contour") => Some((4, Some(3))),
        ("left_out", "contour_trace") => Some((6, Some(3))),
        ("miss", "setup_fit") => Some((6, Some(3))),
        ("miss", "pushout_law") => Some((6, Some(3))),
        ("miss", "metastability_tau") => Some((4, Some(3))),
        ("miss", "verify_contour") => Some((7, None)),
        _ => None,
    };
    if let Some((count, edge)) = form {
        if fields.len() != count {
            return Err(format!("{} fields where {}:{} keys have {count}", fields.len(), fields[0], fields[1]));
        }
        if let Some(at) = edge {
            if fields[at] != "rise" && fields[at] != "fall" {
                return Err(format!("edge {:?} is neither rise nor fall", fields[at]));
            }
        }
    }
    if fields[0] == "left_out" && fields[1].starts_with("contour") {
        return Ok(Part::Contour(cell, fields[3]));
    }
    if (fields[0], fields[1]) == ("miss", "pushout_law") {
        return Ok(Part::Law);
    }
    Ok(Part::Cell(cell))
}

/// The job a key belongs to, where it is not CI's, and the key without that field.
pub fn scope(key: &str) -> (Option<&str>, &str) {
    match key.split_once(':') {
        Some((first, rest)) if first.len() > JOB_SUFFIX.len() && first.ends_with(JOB_SUFFIX) => (Some(&first[..first.len() - JOB_SUFFIX.len()]), rest),
        _ => (None, key),
    }
}

/// Every problem of the list against what this build of `job` (None: the CI job) wrote.
pub fn judge(rows: &[Row], built: &Built, job: Option<&str>) -> Vec<Problem> {
    let mut problems = Vec::new();
    let mut seen = BTreeSet::new();
    let mut listed = BTreeSet::new();
    for row in rows {
        let garbled = |why: &str| Problem::Garbled { line: row.line, key: row.key.clone(), why: why.into() };
        if !seen.insert(row.key.as_str()) {
            problems.push(garbled("the key is listed twice"));
        }
        if row.reason.is_empty() {
            problems.push(garbled("the row gives no reason"));
        }
        let (owner, key) = scope(&row.key);
        if is_accuracy(key) {
            problems.push(Problem::Accuracy { key: row.key.clone() });
        }

        let mine = owner == job;
        let fields: Vec<&str> = key.split(':').collect();
        if owner.is_some() && fields[0] != "miss" && fields[0] != "left_out" {
            problems.push(garbled("only a miss or a left-out part belongs to a job"));
            continue;
        }
        if fields[0] == "miss" || fields[0] == "left_out" {
            if mine {
                listed.insert(key);
            }
            match part(key) {
                Err(why) => problems.push(garbled(&why)),
                Ok(_) if !mine => {}
                Ok(Part::Cell(cell)) => {
                    for library in built.libraries.iter().filter(|l| l.cells.contains(cell)) {
                        problems.push(Problem::Written { key: row.key.clone(), what: cell.into(), place: library.path.clone() });
                    }
                }
                Ok(Part::Path) | Ok(Part::Law) => {}
                Ok(Part::Contour(cell, edge)) => {
                    if built.contours.contains(&(cell.to_string(), edge.to_string())) {
                        problems.push(Problem::Written { key: row.key.clone(), what: format!("the D {edge} contour of {cell}"), place: "contours.csv".into() });
                    }
                    for library in built.libraries.iter().filter(|l| l.contours && l.cells.contains(cell)) {
                        problems.push(Problem::Written { key: row.key.clone(), what: cell.into(), place: library.path.clone() });
                    }
                }
            }
        } else if fields[0] == job.unwrap_or(CI_SIGNOFF) && fields.len() >= 3 && fields[1] == "liberty" {
            // signoff's item CELL/CORNER/... of this build's own configuration
            let cell = fields[2].split('/').next().unwrap_or("");
            if fields[2].contains('/') && is_cell(cell) {
                for library in built.libraries.iter().filter(|l| !l.contours && l.cells.contains(cell)) {
                    problems.push(Problem::Stale { key: row.key.clone(), cell: cell.into(), place: library.path.clone() });
                }
            }
        }
    }

    // listed misses against this build's
    for (key, found) in &built.misses {
        if !listed.contains(key.as_str()) {
            problems.push(Problem::Unlisted { found: found.clone() });
        }
    }
    for key in listed {
        if !built.misses.contains_key(key) {
            problems.push(Problem::Gone { key: key.into() });
        }
    }
    problems
}

pub fn read_library(path: &Path) -> Result<Library> {
    let top = parse::read(path)?;
    let file = path.display().to_string();
    ensure!(top.kind == "library", "{file}: the file holds a {} group, not a library", top.kind);
    let name = top.name().with_context(|| format!("{file}: the library has no name"))?;
    let mut cells = BTreeSet::new();
    for cell in top.groups_of("cell") {
        let cell_name = cell.name().with_context(|| format!("{file}: the cell at line {} has no name", cell.line))?;
        cells.insert(cell_name.to_string());
    }
    Ok(Library { path: file, contours: name.ends_with(CONTOUR_SUFFIX), cells })
}

pub fn read_built(arguments: &Arguments) -> Result<Built> {
    let libraries = arguments.libraries.iter().map(|path| read_library(path)).collect::<Result<Vec<_>>>()?;
    ensure!(libraries.iter().any(|l| !l.contours), "no main library is given, only contour libraries");
    ensure!(libraries.iter().any(|l| l.contours), "no contour library (a library named *{CONTOUR_SUFFIX}) is given");

    let csv = &arguments.contours;
    let text = std::fs::read_to_string(csv).with_context(|| format!("contours of this build, {}, are missing", csv.display()))?;
    let contours = contour_model::read_csv(&text)
        .with_context(|| csv.display().to_string())?
        .into_iter()
        .map(|row| (row.cell, row.edge))
        .collect();

    let mut misses = BTreeMap::new();
    for path in &arguments.misses {
        let text = std::fs::read_to_string(path).with_context(|| format!("misses of this build, {}, are missing", path.display()))?;
        for row in rows(&text) {
            misses.entry(row.key).or_insert(row.text);
        }
    }
    Ok(Built { libraries, contours, misses })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub list: String,
    pub rows: Vec<Row>,
    pub problems: Vec<Problem>,
}

impl Report {
    pub fn text(&self) -> String {
        let mut out = format!("Pending rows ({}):\n", self.list);
        for row in &self.rows {
            out.push_str(&format!("  {}\n", row.text));
        }
        out.push_str(&format!("{} rows pending\n", self.rows.len()));
        if !self.problems.is_empty() {
            out.push_str("The pending check fails:\n");
            for problem in &self.problems {
                out.push_str(&format!("  {problem}\n"));
            }
        }
        out
    }
}

pub fn check(arguments: &Arguments) -> Result<Report> {
    let list = &arguments.list;
    let text = std::fs::read_to_string(list).with_context(|| format!("pending list {} is missing", list.display()))?;
    let rows = rows(&text);
    let built = read_built(arguments)?;
    let problems = judge(&rows, &built, arguments.job.as_deref());
    Ok(Report { list: list.display().to_string(), rows, problems })
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
    const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
    const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

    fn built(misses: &[&str]) -> Built {
        let library = |path: &str, contours: bool, cells: &[&str]| Library {
            path: path.into(),
            contours,
            cells: cells.iter().map(|c| c.to_string()).collect(),
        };
        Built {
            libraries: vec![library("main.lib", false, &[FLOP, LATCH]), library("contours.lib", true, &[FLOP])],
            contours: [(FLOP, "rise"), (FLOP, "fall")].iter().map(|(c, e)| (c.to_string(), e.to_string())).collect(),
            misses: misses.iter().map(|k| (k.to_string(), format!("{k}  seen"))).collect(),
        }
    }

    fn judged(list: &str, misses: &[&str]) -> Vec<Problem> {
        judge(&rows(list), &built(misses), None)
    }

    #[test]
    fn each_build_is_held_to_its_own_jobs_rows() {
        let theirs = format!("default_job:miss:setup_fit:{FLOP}:rise:71p:1500p");
        let ours = format!("miss:setup_fit:{LATCH}:rise:10p:10p");
        let list = format!("{theirs}  search 532.00 ps, fit 529.79 ps\n{ours}  off\n");
        // the CI build: the default job's row is read for its form only, and the flip-flop it
        // names stands in the CI library without a problem
        let problems = judge(&rows(&list), &built(&[&ours]), None);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(matches!(&problems[0], Problem::Written { key, .. } if *key == ours), "{problems:?}");
        // the default build: its row is held both ways, and CI's is not
        let stripped = format!("miss:setup_fit:{FLOP}:rise:71p:1500p");
        let problems = judge(&rows(&list), &built(&[&stripped]), Some("default"));
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems.iter().all(|p| matches!(p, Problem::Written { key, .. } if *key == theirs)), "{problems:?}");
        let problems = judge(&rows(&list), &built(&[]), Some("default"));
        assert!(problems.contains(&Problem::Gone { key: stripped.clone() }), "{problems:?}");
        let problems = judge(&rows(&format!("{ours}  off\n")), &built(&[&stripped]), Some("default"));
        assert_eq!(problems, vec![Problem::Unlisted { found: format!("{stripped}  seen") }]);
        // a job's row is garbled like any other, and only misses and left-out parts have a job
        let problems = judge(&rows(&format!("default_job:miss:setup_fit:{FLOP}  short\n")), &built(&[]), None);
        assert!(matches!(problems.as_slice(), [Problem::Garbled { .. }]), "{problems:?}");
        let problems = judge(&rows("default_job:plan:x  not built\n"), &built(&[]), None);
        assert!(matches!(problems.as_slice(), [Problem::Garbled { .. }]), "{problems:?}");
        let problems = judge(&rows("default_job:verify:contour  off\n"), &built(&[]), Some("default"));
        assert!(problems.contains(&Problem::Accuracy { key: "default_job:verify:contour".into() }), "{problems:?}");
        // a bare suffix names no job
        assert_eq!(scope("_job:miss:a:b"), (None, "_job:miss:a:b"));
        assert_eq!(scope("default_job:miss:a:b"), (Some("default"), "miss:a:b"));
    }

    #[test]
    fn rows_skip_comments_and_keep_reasons() {
        let all = rows("# head\n\n  plan:x   not built yet \nmiss:a\n");
        assert_eq!(all.len(), 2);
        assert_eq!((all[0].line, all[0].key.as_str(), all[0].reason.as_str()), (3, "plan:x", "not built yet"));
        assert_eq!((all[1].key.as_str(), all[1].reason.as_str()), ("miss:a", ""));
    }

    #[test]
    fn cell_names() {
        assert!(is_cell(FLOP));
        assert!(is_cell("sky130_fd_sc_hd__macro_sparecell"));
        for name in ["sky130_fd_sc_hd__", "sky130_fd_sc_hd__dfxtp_1_", "nokit__inv_1", "sky130_fd_sc_hd__dfxtp_1_setup_at_136.9_ps", "sky130_fd_sc_hd__Inv_1", "sky130_fd_sc_hd__1inv"] {
            assert!(!is_cell(name), "{name}");
        }
    }

    #[test]
    fn a_written_miss_fails_and_an_absent_one_passes() {
        let key = format!("miss:setup_fit:{FLOP}:fall:10p:10p");
        let problems = judged(&format!("{key}  off by 2.4 ps\n"), &[&key]);
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems.iter().all(|p| matches!(p, Problem::Written { .. })), "{problems:?}");

        let key = format!("left_out:arc:{INVERTER}:A-Y");
        assert_eq!(judged(&format!("{key}  left out\n"), &[&key]), vec![]);

        // the pushout law's miss, where direct runs kept the searched setup, stays with the cell
        let key = format!("miss:pushout_law:{FLOP}:fall:188p:866p");
        assert_eq!(judged(&format!("{key}  the law misses\n"), &[&key]), vec![]);

        // a failed resolution measurement of a flip-flop that stays in the library
        let key = format!("miss:metastability_tau:{FLOP}:rise");
        let problems = judged(&format!("{key}  a run did not capture\n"), &[&key]);
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems.iter().all(|p| matches!(p, Problem::Written { .. })), "{problems:?}");
    }

    #[test]
    fn a_whole_cell_left_out_must_be_absent() {
        let key = format!("left_out:cell:{INVERTER}");
        assert_eq!(judged(&format!("{key}  A-Y left out\n"), &[&key]), vec![]);
        let key = format!("left_out:cell:{LATCH}");
        let problems = judged(&format!("{key}  left out\n"), &[&key]);
        assert_eq!(problems, vec![Problem::Written { key: key.clone(), what: LATCH.into(), place: "main.lib".into() }]);
    }

    #[test]
    fn contour_rows_look_at_the_contours_only() {
        // the latch stands in the main library, and its contours nowhere
        for key in [format!("left_out:contour:{LATCH}:rise"), format!("left_out:contour_trace:{LATCH}:fall:10p:30p")] {
            assert_eq!(judged(&format!("{key}  misses\n"), &[&key]), vec![], "{key}");
        }
        let key = format!("left_out:contour:{FLOP}:fall");
        let problems = judged(&format!("{key}  misses\n"), &[&key]);
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(matches!(&problems[0], Problem::Written { place, .. } if place == "contours.csv"), "{problems:?}");
        assert!(matches!(&problems[1], Problem::Written { place, .. } if place == "contours.lib"), "{problems:?}");
    }

    #[test]
    fn garbled_rows_fail() {
        let cases = [
            "miss:setup_fit  two fields".to_string(),
            "miss::sky130_fd_sc_hd__inv_1  empty field".to_string(),
            "miss:verify_contour:sky130_fd_sc_hd__dfxtp_1_setup_rising_fall_constraint_at_clock_slew_136.9_ps  old form".to_string(),
            "left_out:arc:nokit__inv_1:A-Y  wrong kit".to_string(),
            format!("left_out:arc:{INVERTER}  three fields"),
            format!("left_out:arc:{INVERTER}:A-Y:B  five fields"),
            format!("left_out:cell:{INVERTER}:A-Y  four fields"),
            format!("left_out:contour:{INVERTER}:up  no edge"),
            format!("miss:verify_contour:{INVERTER}:setup_rising:rise_constraint:136.9ps  six fields"),
            format!("left_out:arc:{INVERTER}:A-Y"),
            "miss:verify_paths:ff_long  three fields".to_string(),
            "miss:verify_paths:ff_long:least_period:x  five fields".to_string(),
            format!("miss:metastability_tau:{FLOP}  three fields"),
            format!("miss:metastability_tau:{FLOP}:rise:10p  five fields"),
            format!("miss:metastability_tau:{FLOP}:up  no edge"),
            format!("miss:pushout_law:{FLOP}:fall:188p  five fields"),
            format!("miss:pushout_law:{FLOP}:down:188p:866p  no edge"),
            "miss:pushout_law:nokit__dfxtp_1:fall:188p:866p  wrong kit".to_string(),
        ];
        for row in &cases {
            let key = row.split_whitespace().next().unwrap();
            let problems = judged(&format!("{row}\n"), &[key]);
            assert!(matches!(problems.as_slice(), [Problem::Garbled { .. }]), "{row}: {problems:?}");
        }

        // the exact counts pass
        let key = format!("miss:verify_contour:{INVERTER}:setup_rising:rise_constraint:136.9ps:59.4ps");
        assert_eq!(judged(&format!("{key}  7 fields\n"), &[&key]), vec![]);
        let key = format!("left_out:cell:{INVERTER}");
        assert_eq!(judged(&format!("{key}  3 fields\n"), &[&key]), vec![]);
        let key = "miss:verify_paths:ff_long:least_period";
        assert_eq!(judged(&format!("{key}  4 fields\n"), &[key]), vec![]);
        let key = format!("miss:metastability_tau:{INVERTER}:fall");
        assert_eq!(judged(&format!("{key}  4 fields\n"), &[&key]), vec![]);
    }

    #[test]
    fn any_row_without_a_reason_or_twice_fails() {
        let problems = judged("plan:rings\n", &[]);
        assert!(matches!(problems.as_slice(), [Problem::Garbled { why, .. }] if why.contains("no reason")), "{problems:?}");
        let problems = judged("plan:rings  a\nplan:rings  b\n", &[]);
        assert!(matches!(problems.as_slice(), [Problem::Garbled { line: 2, why, .. }] if why.contains("twice")), "{problems:?}");
    }

    #[test]
    fn accuracy_rows_fail() {
        for key in [
            "eptick:arcs",
            "eptick:arcs:sky130_fd_sc_hd__inv_1",
            "eptick:reference",
            "eptick:reference_tt",
            "eptick:goals",
            "eptick:goals:kit_median_error_tt_constraints_pct",
            "plan:kit_median",
            "verify:contour",
            "verify",
        ] {
            let problems = judged(&format!("{key}  off\n"), &[]);
            assert_eq!(problems, vec![Problem::Accuracy { key: key.into() }], "{key}");
        }
        for key in ["eptick:liberty", "eptick:arc", "plan:verify:paths", "eptick:goal"] {
            assert_eq!(judged(&format!("{key}  open\n"), &[]), vec![], "{key}");
        }
    }

    #[test]
    fn signoff_rows_of_a_written_cell_are_stale() {
        let key = format!("eptick:liberty:{INVERTER}/tt/present");
        assert_eq!(judged(&format!("{key}  left out\n"), &[]), vec![]);
        let key = format!("eptick:liberty:{LATCH}/tt/present");
        let problems = judged(&format!("{key}  left out\n"), &[]);
        assert_eq!(problems, vec![Problem::Stale { key: key.clone(), cell: LATCH.into(), place: "main.lib".into() }]);
        // the contour library is not the one signoff reads
        let key = format!("eptick:liberty:{FLOP}/tt/present");
        assert_eq!(judged(&format!("{key}  left out\n"), &[]).len(), 1);
        // each build judges the rows of its own signoff configuration only
        let key = format!("default:liberty:{LATCH}/tt/present");
        assert_eq!(judged(&format!("{key}  left out\n"), &[]), vec![]);
        let problems = judge(&rows(&format!("{key}  left out\n")), &built(&[]), Some("default"));
        assert_eq!(problems, vec![Problem::Stale { key: key.clone(), cell: LATCH.into(), place: "main.lib".into() }]);
        let key = format!("eptick:liberty:{LATCH}/tt/present");
        assert_eq!(judge(&rows(&format!("{key}  left out\n")), &built(&[]), Some("default")), vec![]);
    }

    #[test]
    fn the_list_and_the_build_agree_both_ways() {
        let listed = format!("left_out:arc:{INVERTER}:A-Y");
        let found = format!("left_out:cell:{INVERTER}");
        let problems = judged(&format!("{listed}  left out\n"), &[&found]);
        assert_eq!(problems, vec![Problem::Unlisted { found: format!("{found}  seen") }, Problem::Gone { key: listed.clone() }]);
        let problems = judged(&format!("{found}  left out\n"), &[&listed]);
        assert_eq!(problems, vec![Problem::Unlisted { found: format!("{listed}  seen") }, Problem::Gone { key: found.clone() }]);
        // rows of the project's own are not held to the build
        assert_eq!(judged("plan:rings  not built\n", &[]), vec![]);
    }

    #[test]
    fn arguments() {
        let args = |text: &str| text.split_whitespace().map(String::from).collect::<Vec<_>>();
        let parsed = Arguments::parse(&args("list --lib a.lib m1 --lib b.lib --contours c.csv m2")).unwrap();
        assert_eq!(parsed.list, PathBuf::from("list"));
        assert_eq!(parsed.libraries, vec![PathBuf::from("a.lib"), PathBuf::from("b.lib")]);
        assert_eq!(parsed.contours, PathBuf::from("c.csv"));
        assert_eq!(parsed.misses, vec![PathBuf::from("m1"), PathBuf::from("m2")]);
        assert_eq!(parsed.job, None);
        assert_eq!(Arguments::parse(&args("list --job default --lib a.lib --contours c.csv m1")).unwrap().job.as_deref(), Some("default"));
        for bad in ["list --contours c.csv m1", "list --lib a.lib m1", "list --lib a.lib --contours c.csv", "--lib a.lib --contours c.csv", "list --lib a.lib --contours c.csv --contours d.csv m1", "list --lib a.lib --contours c.csv --libs m1", "list --lib", "list --job", "list --job a --job b --lib a.lib --contours c.csv m1", "list --job x:y --lib a.lib --contours c.csv m1"] {
            assert!(Arguments::parse(&args(bad)).is_err(), "{bad}");
        }
    }
}
