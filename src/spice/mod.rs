//! Deck text from templates, ngspice runs in a worker pool, and the result lines the decks
//! echo. A deck prints one `eptick KIND key=value ...` line per transient or result; any
//! other ngspice error, a missing `eptick done` or an unparsable value fails the whole deck.

pub mod cache;
pub mod runner;

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

pub use runner::{Deck, DeckOutput, Runner};

/// Fill `{{name}}` placeholders. Every placeholder must be given and every value used.
pub fn render(template: &str, params: &BTreeMap<String, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| anyhow!("template has an unclosed placeholder"))?;
        let key = after[..end].trim();
        let value = params.get(key).ok_or_else(|| anyhow!("template placeholder {{{{{key}}}}} has no value"))?;
        out.push_str(value);
        used.insert(key.to_string());
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some(unused) = params.keys().find(|k| !used.contains(k.as_str())) {
        bail!("parameter {unused} is not used by the template");
    }
    Ok(out)
}

/// Deck templates, compiled in so a deck never depends on the working folder.
pub fn template(name: &str) -> Result<&'static str> {
    Ok(match name {
        "flop_constraint" => include_str!("../../templates/flop_constraint.sp"),
        "flop_edge" => include_str!("../../templates/flop_edge.sp"),
        "bisect" => include_str!("../../templates/bisect.sp"),
        "flop_stencil" => include_str!("../../templates/flop_stencil.sp"),
        "flop_fit" => include_str!("../../templates/flop_fit.sp"),
        "flop_direct" => include_str!("../../templates/flop_direct.sp"),
        "flop_contour" => include_str!("../../templates/flop_contour.sp"),
        "latch_constraint" => include_str!("../../templates/latch_constraint.sp"),
        "latch_edge" => include_str!("../../templates/latch_edge.sp"),
        "latch_direct" => include_str!("../../templates/latch_direct.sp"),
        "measure_latch" => include_str!("../../templates/measure_latch.sp"),
        "latch_reference" => include_str!("../../templates/latch_reference.sp"),
        "flop_point_search" => include_str!("../../templates/flop_point_search.sp"),
        "flop_reference" => include_str!("../../templates/flop_reference.sp"),
        "flop_repeat" => include_str!("../../templates/flop_repeat.sp"),
        "flop_resolution" => include_str!("../../templates/flop_resolution.sp"),
        "measure_q" => include_str!("../../templates/measure_q.sp"),
        "comb_table" => include_str!("../../templates/comb_table.sp"),
        "flop_table" => include_str!("../../templates/flop_table.sp"),
        "latch_table" => include_str!("../../templates/latch_table.sp"),
        "table_point" => include_str!("../../templates/table_point.sp"),
        "pin_cap" => include_str!("../../templates/pin_cap.sp"),
        "ring" => include_str!("../../templates/ring.sp"),
        "path" => include_str!("../../templates/path.sp"),
        "pulse_width" => include_str!("../../templates/pulse_width.sp"),
        _ => bail!("no deck template named {name}"),
    })
}

/// ngspice's control language reads `<` and `>` as redirections, so `let ok = x < 0.3`
/// leaves `ok` unset without an error. Comparisons must be written `lt`, `gt`, `le`, `ge`.
/// A deck whose control block holds either character on a `let`, `if` or `while` line is
/// refused before it runs.
pub fn check_control(deck: &str) -> Result<()> {
    let mut inside = false;
    for (number, line) in deck.lines().enumerate() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with(".control") {
            inside = true;
            continue;
        }
        if lower.starts_with(".endc") {
            inside = false;
            continue;
        }
        let command = lower.split_whitespace().next().unwrap_or("");
        if inside && ["let", "if", "while", "else"].contains(&command) && (trimmed.contains('<') || trimmed.contains('>')) {
            bail!("deck line {}: `{trimmed}` compares with < or >, which ngspice reads as a redirection", number + 1);
        }
    }
    Ok(())
}

/// Runs a control-language deck with no device models in a folder of its own, for the tests
/// of search and tracer logic on stand-in figures, and parses its lines.
#[cfg(test)]
pub(crate) fn run_stand_in(deck: &str, label: &str) -> Vec<Record> {
    check_control(deck).unwrap();
    // one folder a call: tests run in parallel and two may run the same deck
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let folder = std::env::temp_dir().join(format!("eptick-{label}-{}-{call}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).output().expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    std::fs::remove_dir_all(&folder).ok();
    parse_output(&text).unwrap_or_else(|e| panic!("{e}\n{text}"))
}

/// A number as the deck writes it.
pub fn num(value: f64) -> String {
    format!("{value:.6e}")
}

/// What a point's transient ended in.
#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum Outcome {
    Captured,
    Kept,
    Unresolved,
    Disturbed,
}

impl Outcome {
    pub fn from_code(code: &str) -> Result<Outcome> {
        match code.trim() {
            "1" => Ok(Outcome::Captured),
            "2" => Ok(Outcome::Kept),
            "3" => Ok(Outcome::Unresolved),
            "4" => Ok(Outcome::Disturbed),
            _ => bail!("outcome code {code:?} is not 1 to 4"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Outcome::Captured => "captured",
            Outcome::Kept => "kept",
            Outcome::Unresolved => "unresolved",
            Outcome::Disturbed => "disturbed",
        }
    }
}

/// One echoed line: its kind and its fields.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Record {
    pub kind: String,
    pub fields: BTreeMap<String, String>,
}

impl Record {
    pub fn value(&self, key: &str) -> Result<f64> {
        let text = self.fields.get(key).ok_or_else(|| anyhow!("line `eptick {}` has no {key}", self.kind))?;
        let value: f64 = text.parse().map_err(|_| anyhow!("line `eptick {}`: {key}={text} is not a number", self.kind))?;
        if !value.is_finite() {
            bail!("line `eptick {}`: {key}={text} is not finite", self.kind);
        }
        Ok(value)
    }

    pub fn text(&self, key: &str) -> Result<&str> {
        self.fields.get(key).map(|s| s.as_str()).ok_or_else(|| anyhow!("line `eptick {}` has no {key}", self.kind))
    }

    pub fn outcome(&self) -> Result<Outcome> {
        Outcome::from_code(self.text("out")?)
    }

    /// A transient's own line carries its outcome.
    pub fn is_transient(&self) -> bool {
        self.fields.contains_key("out")
    }

    pub fn flag(&self, key: &str) -> Result<bool> {
        Ok(self.value(key)? != 0.0)
    }
}

/// A transient that ngspice abandons with "Timestep too small" is run again at a smaller
/// step, because the collapse comes from where the step grid falls against the stimulus's
/// corners and another grid passes it. Each `tran STEP STOP` line of a control block gains
/// those retries. A retry echoes `eptick retry`, and a transient that fails every time
/// echoes `eptick aborted`, which fails the deck. The retry tests `tend` in the const plot, so the
/// deck must create it (`let tend = 0`) before its first transient.
/// The steps of the retries, as shares of the deck's own step. A collapse at one step can
/// come again at its half, as it does at 1 ps on the slowest flip-flop pairs, so the two
/// retries take steps that are no simple fraction of each other.
pub const RETRY_SHARES: [f64; 2] = [0.75, 0.6];

pub fn guard_tran(deck: &str) -> Result<String> {
    let mut out = String::with_capacity(deck.len() * 2);
    let mut inside = false;
    for line in deck.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.starts_with(".control") {
            inside = true;
        } else if lower.starts_with(".endc") {
            inside = false;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if !inside || words.len() != 3 || words[0] != "tran" {
            out.push_str(line);
            out.push('\n');
            continue;
        }
        let step: f64 = words[1].parse().map_err(|_| anyhow!("tran step {} is not a number", words[1]))?;
        let stop: f64 = words[2].parse().map_err(|_| anyhow!("tran stop {} is not a number", words[2]))?;
        let indent = &line[..line.len() - line.trim_start().len()];
        let end = num(stop - step);
        let mut lines = vec![format!("tran {} {}", words[1], words[2]), "let const.tend = time[length(time) - 1]".to_string()];
        for (depth, share) in RETRY_SHARES.iter().enumerate() {
            let pad = "  ".repeat(depth);
            lines.push(format!("{pad}if tend lt {end}"));
            lines.push(format!("{pad}  echo \"eptick retry at=$&tend\""));
            lines.push(format!("{pad}  destroy all"));
            lines.push(format!("{pad}  tran {} {}", num(step * share), words[2]));
            lines.push(format!("{pad}  let const.tend = time[length(time) - 1]"));
        }
        let pad = "  ".repeat(RETRY_SHARES.len());
        lines.push(format!("{pad}if tend lt {end}"));
        lines.push(format!("{pad}  echo \"eptick aborted at=$&tend\""));
        lines.push(format!("{pad}end"));
        for depth in (0..RETRY_SHARES.len()).rev() {
            lines.push(format!("{}end", "  ".repeat(depth)));
        }
        for text in lines {
            out.push_str(indent);
            out.push_str(&text);
            out.push('\n');
        }
    }
    Ok(out)
}

/// ngspice prints this when a `meas ... when` finds no crossing. The decks preset such
/// values to -1 before measuring, so the message is expected and harmless.
fn benign_error(line: &str) -> bool {
    let line = line.trim();
    line.starts_with("Error: measure") && line.ends_with("out of interval")
}

/// Read ngspice's output: every `eptick` line, or the reason the deck failed.
pub fn parse_output(stdout: &str) -> Result<Vec<Record>> {
    let mut records = Vec::new();
    let mut done = false;
    // transients abandoned and run again; ngspice writes the reason to stderr, which lands
    // out of order with the echoed lines, so they are counted, not placed
    let retries = stdout.lines().filter(|l| l.trim().starts_with("eptick retry ")).count();
    let mut collapses = 0;
    for (number, line) in stdout.lines().enumerate() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.contains("timestep too small") || lower == "tran simulation(s) aborted" {
            if lower.contains("timestep too small") {
                collapses += 1;
            }
            if collapses <= retries {
                continue;
            }
        }
        if (lower.contains("error") || lower.starts_with("warning from checkvalid") || lower.contains("no such vector")
            || lower.contains("no such variable") || lower.contains("timestep too small") || lower.contains("aborted"))
            && !benign_error(trimmed)
        {
            bail!("ngspice reported an error on output line {}: {trimmed}", number + 1);
        }
        let Some(rest) = trimmed.strip_prefix("eptick ") else { continue };
        let mut words = rest.split_whitespace();
        let kind = words.next().ok_or_else(|| anyhow!("empty eptick line {}", number + 1))?.to_string();
        if kind == "done" {
            done = true;
            continue;
        }
        let mut fields = BTreeMap::new();
        for word in words {
            let (key, value) = word.split_once('=').ok_or_else(|| anyhow!("output line {}: `{word}` is not key=value", number + 1))?;
            if value.is_empty() {
                bail!("output line {}: {key} has no value", number + 1);
            }
            fields.insert(key.to_string(), value.to_string());
        }
        let record = Record { kind, fields };
        if record.is_transient() {
            record.outcome().map_err(|e| anyhow!("output line {}: {e}", number + 1))?;
        }
        records.push(record);
    }
    if !done {
        bail!("ngspice output ends without `eptick done`: the deck did not finish");
    }
    Ok(records)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck_output(body: &str) -> String {
        format!("Circuit: * test\n{body}\neptick done\nNote: Simulation executed from .control section\n")
    }

    #[test]
    fn each_outcome_is_read() {
        for (code, outcome) in [("1", Outcome::Captured), ("2", Outcome::Kept), ("3", Outcome::Unresolved), ("4", Outcome::Disturbed)] {
            let records = parse_output(&deck_output(&format!("eptick tm edge=rise s=1.5E-11 out={code} dly=1.8E-10"))).unwrap();
            assert_eq!(records[0].outcome().unwrap(), outcome);
            assert!((records[0].value("s").unwrap() - 1.5e-11).abs() < 1e-20);
        }
    }

    #[test]
    fn missing_outcome_line_fails() {
        let text = "eptick tm edge=rise s=1.5E-11 out=1 dly=1.8E-10\n";
        assert!(parse_output(text).is_err(), "no done line");
    }

    #[test]
    fn garbled_values_fail() {
        assert!(parse_output(&deck_output("eptick tm edge=rise s=1.5E-11 out=7 dly=1")).is_err());
        assert!(parse_output(&deck_output("eptick tm edge=rise s=1.5E-11 out=1.5 dly=1")).is_err());
        assert!(parse_output(&deck_output("eptick tm edge=rise s= out=1")).is_err());
        assert!(parse_output(&deck_output("eptick tm edge rise")).is_err());
        let records = parse_output(&deck_output("eptick tm edge=rise s=1.5E-1x out=1")).unwrap();
        assert!(records[0].value("s").is_err());
        assert!(records[0].value("dly").is_err(), "missing field");
    }

    #[test]
    fn ngspice_error_fails_but_empty_measure_does_not() {
        let failed = deck_output("Error: unknown subckt: x1 clk d 0 0 vpwr vpwr q nokit_dff\neptick ref edge=rise out=1 dly=2E-10");
        assert!(parse_output(&failed).is_err());
        let vector = deck_output("Error: &qend: no such variable.\neptick ref edge=rise out=1 dly=2E-10");
        assert!(parse_output(&vector).is_err());
        let measure = deck_output("Error: measure  tq  when(WHEN) : out of interval\neptick ref edge=rise out=2 dly=-1E-10");
        assert_eq!(parse_output(&measure).unwrap().len(), 1);
    }

    #[test]
    fn a_redirection_in_a_comparison_is_refused() {
        let bad = "* t\n.control\nlet ok = x < 0.3\necho ok\n.endc\n.end\n";
        assert!(check_control(bad).is_err());
        let also_bad = "* t\n.control\nif tq > 0\nend\n.endc\n";
        assert!(check_control(also_bad).is_err());
        let good = "* t\nv1 a 0 pwl(0 0 1n 1)\n.control\nlet ok = x lt 0.3\necho \"ok\"\n.endc\n";
        assert!(check_control(good).is_ok());
        // outside the control block the characters mean nothing to the shell
        assert!(check_control("* a < b\n.control\n.endc\n").is_ok());
    }

    #[test]
    fn every_template_keeps_to_the_comparison_words() {
        for name in ["latch_constraint", "latch_edge", "latch_direct", "measure_latch", "latch_reference", "flop_constraint", "flop_edge", "flop_direct", "flop_contour", "flop_point_search", "flop_reference", "measure_q", "comb_table", "flop_table", "table_point", "pin_cap", "ring", "path", "bisect"] {
            let text = template(name).unwrap();
            let wrapped = if text.contains(".control") { text.to_string() } else { format!(".control\n{text}\n.endc\n") };
            check_control(&wrapped).unwrap_or_else(|e| panic!("template {name}: {e}"));
        }
    }

    /// ngspice itself: `<` in a `let` leaves the vector unset, `lt` sets it.
    #[test]
    fn ngspice_reads_less_than_as_a_redirection() {
        let folder = std::env::temp_dir().join(format!("eptick-redirect-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let deck = "* comparison words\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = 0.1\nlet ok = x < 0.3\nlet good = x lt 0.3\necho \"eptick cmp good=$&good\"\necho \"eptick cmp ok=$&ok\"\n.endc\n.end\n";
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).output().expect("ngspice runs");
        let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        assert!(text.contains("eptick cmp good=1"), "{text}");
        assert!(!text.contains("eptick cmp ok=1"), "{text}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn render_fills_and_rejects() {
        let mut params = BTreeMap::new();
        params.insert("a".to_string(), "1".to_string());
        assert_eq!(render("x {{a}} y", &params).unwrap(), "x 1 y");
        assert!(render("x {{a}} {{b}}", &params).is_err());
        assert!(render("x", &params).is_err(), "unused parameter");
        assert!(render("x {{a", &params).is_err());
    }

    #[test]
    fn a_collapsed_transient_is_run_again_at_half_the_step() {
        let deck = "* t\n.control\nlet n = 0\n  tran 2.000000e-12 1.000000e-8\n.endc\ntran 1 2\n";
        let guarded = guard_tran(deck).unwrap();
        assert!(guarded.contains("  tran 2.000000e-12 1.000000e-8\n  let const.tend"), "{guarded}");
        assert!(guarded.contains("    tran 1.500000e-12 1.000000e-8"), "{guarded}");
        assert!(guarded.contains("      tran 1.200000e-12 1.000000e-8"), "{guarded}");
        assert!(guarded.contains("        echo \"eptick aborted at=$&tend\""), "{guarded}");
        assert!(guarded.contains("if tend lt 9.998000e-9"), "{guarded}");
        // outside the control block nothing changes
        assert!(guarded.ends_with(".endc\ntran 1 2\n"));
        assert!(guard_tran(".control\ntran x 1e-9\n.endc\n").is_err());
    }

    #[test]
    fn a_collapse_passes_only_with_its_retry() {
        let collapse = "doAnalyses: TRAN:  Timestep too small; time = 7.40833e-09, timestep = 2.5e-24: trouble with node \"vd#branch\"\ntran simulation(s) aborted";
        let retried = deck_output(&format!("{collapse}\neptick retry at=7.4E-09\neptick tm edge=rise s=1.5E-11 out=1 dly=1.8E-10"));
        assert_eq!(parse_output(&retried).unwrap().len(), 2);
        let unretried = deck_output(&format!("{collapse}\neptick tm edge=rise s=1.5E-11 out=1 dly=1.8E-10"));
        assert!(parse_output(&unretried).is_err());
        let twice = deck_output(&format!("{collapse}\n{collapse}\neptick retry at=7.4E-09\neptick tm edge=rise s=1.5E-11 out=1 dly=1.8E-10"));
        assert!(parse_output(&twice).is_err());
    }
}
