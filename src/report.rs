//! Errors of our tables against the kit's, by arc class. Signoff's reference check writes
//! every entry it compares, our value and the kit's at one index of one table, to
//! models/reference.tt.csv. We class each row by its timing type and table and write the spread
//! of each class and cell, with delays and slews in per cent of the kit's value and constraints
//! in picoseconds. Signoff's two kit medians are copied from its report.json as text.

use crate::cell::CellDesc;
use crate::pending::CELL_PREFIX;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::Deserialize;
use serde_json::value::RawValue;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const USAGE: &str = "eptick report [--signoff DIR]";

/// Signoff's own folder under the build folder.
pub const SIGNOFF_FOLDER: &str = "signoff/eptick";
pub const REFERENCE_CSV: &str = "models/reference.tt.csv";
pub const REPORT_JSON: &str = "report.json";

pub const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

pub const PLAIN_FIGURE: &str = "kit_median_error_tt_plain_pct";
pub const CONSTRAINT_FIGURE: &str = "kit_median_error_tt_constraints_pct";

/// Histograms have this many bins, the last one open above.
pub const BINS: usize = 11;
const BAR_WIDTH: usize = 40;

/// How the error of an entry is taken.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unit {
    /// |ours - kit| as a per cent of |kit|
    Percent,
    /// |ours - kit|
    Picoseconds,
}

impl Unit {
    pub fn symbol(self) -> &'static str {
        match self {
            Unit::Percent => "%",
            Unit::Picoseconds => "ps",
        }
    }

    pub fn bin_width(self) -> f64 {
        match self {
            Unit::Percent => 10.0,
            Unit::Picoseconds => 10.0,
        }
    }

    pub fn show(self, value: f64) -> String {
        format!("{value:.2} {}", self.symbol())
    }

    pub fn bin_of(self, error: f64) -> usize {
        ((error / self.bin_width()).floor() as usize).min(BINS - 1)
    }

    fn bin_label(self, bin: usize) -> String {
        let (low, high, symbol) = (bin as f64 * self.bin_width(), (bin + 1) as f64 * self.bin_width(), self.symbol());
        if bin == BINS - 1 {
            format!("{low:.0} {symbol} and over")
        } else {
            format!("{low:.0} to {high:.0} {symbol}")
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Class {
    CombinationalDelay,
    ClockToQ,
    LatchDToQ,
    Transition,
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

impl Class {
    pub const ALL: [Class; 9] = [
        Class::CombinationalDelay,
        Class::ClockToQ,
        Class::LatchDToQ,
        Class::Transition,
        Class::Setup,
        Class::Hold,
        Class::Recovery,
        Class::Removal,
        Class::PulseWidth,
    ];

    pub fn title(self) -> &'static str {
        match self {
            Class::CombinationalDelay => "Combinational delay",
            Class::ClockToQ => "Clock-to-Q",
            Class::LatchDToQ => "Latch D-to-Q",
            Class::Transition => "Transition",
            Class::Setup => "Setup",
            Class::Hold => "Hold",
            Class::Recovery => "Recovery",
            Class::Removal => "Removal",
            Class::PulseWidth => "Minimum pulse width",
        }
    }

    pub fn unit(self) -> Unit {
        match self {
            Class::CombinationalDelay | Class::ClockToQ | Class::LatchDToQ | Class::Transition => Unit::Percent,
            Class::Setup | Class::Hold | Class::Recovery | Class::Removal | Class::PulseWidth => Unit::Picoseconds,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum TableKind {
    Delay,
    Transition,
    Constraint,
}

fn table_kind(table: &str) -> Result<TableKind> {
    match table {
        "cell_rise" | "cell_fall" => Ok(TableKind::Delay),
        "rise_transition" | "fall_transition" => Ok(TableKind::Transition),
        "rise_constraint" | "fall_constraint" => Ok(TableKind::Constraint),
        other => bail!("unknown table {other:?}"),
    }
}

/// One entry of signoff's reference table.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl Row {
    /// The error in the class's own unit. A kit delay or slew of exactly 0 has no error in per
    /// cent, and no floor is put under it, so the row fails.
    pub fn error(&self, class: Class) -> Result<f64> {
        let difference = (self.own_ps - self.kit_ps).abs();
        match class.unit() {
            Unit::Picoseconds => Ok(difference),
            Unit::Percent => {
                ensure!(self.kit_ps != 0.0, "the kit's {} is 0 ps, so the error in per cent is undefined", self.table);
                Ok(100.0 * difference / self.kit_ps.abs())
            }
        }
    }

    fn place(&self) -> String {
        format!("{} {} [{}], {:.3} ps against the kit's {:.3} ps", self.arc, self.table, self.index, self.own_ps, self.kit_ps)
    }
}

/// The rows of models/reference.tt.csv. Every named column must be in the header, every row
/// must have the header's fields, and both values must be numbers.
pub fn parse_reference(text: &str, origin: &str) -> Result<Vec<Row>> {
    let mut lines = text.lines().enumerate().map(|(k, line)| (k + 1, line.trim_end_matches('\r')));
    let (_, header) = lines.next().ok_or_else(|| anyhow!("{origin}: empty, with no header"))?;
    let names: Vec<&str> = header.split(',').map(str::trim).collect();
    let mut position = [0usize; COLUMNS.len()];
    for (slot, column) in position.iter_mut().zip(COLUMNS) {
        *slot = names.iter().position(|name| *name == column).ok_or_else(|| anyhow!("{origin}: the header has no column {column}"))?;
    }

    let mut rows = Vec::new();
    for (line, text) in lines {
        if text.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = text.split(',').map(str::trim).collect();
        ensure!(fields.len() == names.len(), "{origin} line {line}: {} fields where the header has {}", fields.len(), names.len());
        let field = |k: usize| fields[position[k]];
        for (k, column) in COLUMNS.iter().enumerate().take(5) {
            ensure!(!field(k).is_empty(), "{origin} line {line}: no {column}");
        }
        let number = |k: usize| -> Result<f64> {
            let value: f64 = field(k).parse().map_err(|_| anyhow!("{origin} line {line}: {} {:?} is not a number", COLUMNS[k], field(k)))?;
            ensure!(value.is_finite(), "{origin} line {line}: {} {:?} is not finite", COLUMNS[k], field(k));
            Ok(value)
        };
        rows.push(Row {
            line,
            cell: field(0).to_string(),
            arc: field(1).to_string(),
            timing_type: field(2).to_string(),
            table: field(3).to_string(),
            index: field(4).to_string(),
            own_ps: number(5)?,
            kit_ps: number(6)?,
        });
    }
    ensure!(!rows.is_empty(), "{origin}: no rows below the header");
    Ok(rows)
}

/// The class of one row. The arc, named RELATED-PIN as signoff names it, must be one of the
/// cell's described arcs with this timing type and table. A combinational arc from a latch's
/// data input is the latch's D-to-Q, and every edge arc's delay, the latch's enable arc among
/// them, is a clock-to-Q.
pub fn class_of(row: &Row, desc: &CellDesc) -> Result<Class> {
    let kind = table_kind(&row.table)?;
    let constraint = |class: Class| match kind {
        TableKind::Constraint => Ok(class),
        _ => Err(anyhow!("a {} table on a {} arc", row.table, row.timing_type)),
    };
    let timed = |delay: Class| match kind {
        TableKind::Delay => Ok(delay),
        TableKind::Transition => Ok(Class::Transition),
        TableKind::Constraint => Err(anyhow!("a {} table on a {} arc", row.table, row.timing_type)),
    };
    let (related, pin) = row.arc.split_once('-').ok_or_else(|| anyhow!("arc {:?} is not named RELATED-PIN", row.arc))?;

    let class = match row.timing_type.as_str() {
        "combinational" => {
            let data = desc.latch.as_ref().is_some_and(|latch| latch.data_in == related);
            timed(if data { Class::LatchDToQ } else { Class::CombinationalDelay })?
        }
        "rising_edge" | "falling_edge" => timed(Class::ClockToQ)?,
        "setup_rising" | "setup_falling" => constraint(Class::Setup)?,
        "hold_rising" | "hold_falling" => constraint(Class::Hold)?,
        "recovery_rising" | "recovery_falling" => constraint(Class::Recovery)?,
        "removal_rising" | "removal_falling" => constraint(Class::Removal)?,
        "min_pulse_width" => constraint(Class::PulseWidth)?,
        other => bail!("unknown timing_type {other:?}"),
    };

    let described = desc.arcs.iter().any(|arc| {
        arc.related_pin == related && arc.pin == pin && arc.timing_type == row.timing_type && arc.tables.contains(&row.table)
    });
    ensure!(described, "{} has no {} arc {} with a {} table in its description", desc.name, row.timing_type, row.arc, row.table);
    Ok(class)
}

/// One row of the reference table with its class and its error in the class's unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry<'a> {
    pub class: Class,
    pub row: &'a Row,
    pub error: f64,
}

/// Classes every row and takes its error, reading the cell descriptions from `cells`.
pub fn class_rows<'a>(rows: &'a [Row], cells: &Path, origin: &str) -> Result<Vec<Entry<'a>>> {
    let mut descriptions: BTreeMap<&str, CellDesc> = BTreeMap::new();
    let mut entries = Vec::with_capacity(rows.len());
    for row in rows {
        if !descriptions.contains_key(row.cell.as_str()) {
            let desc = CellDesc::load(&cells.join(format!("{}.toml", row.cell)))
                .with_context(|| format!("{origin} line {}: cell {} has no description", row.line, row.cell))?;
            descriptions.insert(&row.cell, desc);
        }
        let class = class_of(row, &descriptions[row.cell.as_str()]).with_context(|| format!("{origin} line {}", row.line))?;
        let error = row.error(class).with_context(|| format!("{origin} line {}", row.line))?;
        entries.push(Entry { class, row, error });
    }
    Ok(entries)
}

/// The median, the mean of the middle two of an even count.
pub fn median(sorted: &[f64]) -> Option<f64> {
    let n = sorted.len();
    match n {
        0 => None,
        _ if n % 2 == 1 => Some(sorted[n / 2]),
        _ => Some((sorted[n / 2 - 1] + sorted[n / 2]) / 2.0),
    }
}

/// The percentile, linear between the closest ranks.
pub fn percentile(sorted: &[f64], pct: f64) -> Option<f64> {
    if sorted.is_empty() || !(0.0..=100.0).contains(&pct) {
        return None;
    }
    let rank = pct / 100.0 * (sorted.len() - 1) as f64;
    let below = rank.floor() as usize;
    let above = rank.ceil() as usize;
    Some(sorted[below] + (sorted[above] - sorted[below]) * (rank - below as f64))
}

/// Count, median, 90th percentile and the largest error of a group of entries of one class.
#[derive(Debug, Clone)]
pub struct Spread<'a> {
    pub unit: Unit,
    pub count: usize,
    pub median: f64,
    pub p90: f64,
    pub worst: &'a Entry<'a>,
    /// entries where our value is greater than the kit's
    pub above: usize,
    pub histogram: [usize; BINS],
}

pub fn spread<'a>(entries: &[&'a Entry<'a>]) -> Option<Spread<'a>> {
    let unit = entries.first()?.class.unit();
    let mut errors: Vec<f64> = entries.iter().map(|entry| entry.error).collect();
    errors.sort_by(f64::total_cmp);
    let mut worst = *entries.first()?;
    for entry in entries {
        if entry.error > worst.error {
            worst = entry;
        }
    }
    let mut histogram = [0; BINS];
    for error in &errors {
        histogram[unit.bin_of(*error)] += 1;
    }
    Some(Spread {
        unit,
        count: entries.len(),
        median: median(&errors)?,
        p90: percentile(&errors, 90.0)?,
        worst,
        above: entries.iter().filter(|entry| entry.row.own_ps > entry.row.kit_ps).count(),
        histogram,
    })
}

/// What we read of signoff's report.json. The two kit medians are kept as the text of their
/// numbers in the file, so they are printed with every digit signoff wrote and nothing more.
#[derive(Debug, Clone, PartialEq)]
pub struct SignoffReport {
    pub version: String,
    pub verdict: String,
    /// figure name and number text, the plain median first
    pub medians: Vec<(&'static str, String)>,
    /// the Liberty files signoff read, with their SHA-256
    pub libraries: Vec<(String, String)>,
}

#[derive(Deserialize)]
struct SignoffJson {
    version: Option<String>,
    verdict: Option<String>,
    figures: Option<BTreeMap<String, Box<RawValue>>>,
    inputs: Option<serde_json::Value>,
}

pub fn parse_signoff(text: &str, origin: &str) -> Result<SignoffReport> {
    let json: SignoffJson = serde_json::from_str(text).map_err(|e| anyhow!("{origin}: {e}"))?;
    let verdict = json.verdict.ok_or_else(|| anyhow!("{origin}: no verdict"))?;
    let figures = json.figures.ok_or_else(|| anyhow!("{origin}: no figures"))?;

    let mut medians = Vec::new();
    for name in [PLAIN_FIGURE, CONSTRAINT_FIGURE] {
        let raw = figures.get(name).ok_or_else(|| anyhow!("{origin} has no figure {name}"))?.get().trim();
        let number = serde_json::from_str::<serde_json::Value>(raw).is_ok_and(|value| value.is_number());
        ensure!(number, "{origin}: figure {name} is {raw}, not a number");
        medians.push((name, raw.to_string()));
    }

    let libraries = json
        .inputs
        .as_ref()
        .and_then(|v| v.as_object())
        .map(|inputs| {
            inputs
                .iter()
                .filter(|(path, _)| path.ends_with(".lib"))
                .map(|(path, hash)| (path.clone(), hash.as_str().unwrap_or("").to_string()))
                .collect()
        })
        .unwrap_or_default();
    Ok(SignoffReport {
        version: json.version.unwrap_or_else(|| "of unstated version".to_string()),
        verdict,
        medians,
        libraries,
    })
}

fn short(cell: &str) -> &str {
    cell.strip_prefix(CELL_PREFIX).unwrap_or(cell)
}

fn unit_words(unit: Unit) -> String {
    match unit {
        Unit::Percent => format!("Errors in per cent of the kit's value, in bins of {:.0} %.", unit.bin_width()),
        Unit::Picoseconds => format!("Errors in picoseconds, in bins of {:.0} ps.", unit.bin_width()),
    }
}

/// The spread of one class: a row a cell and one for all of them, and the histogram.
fn class_section(text: &mut String, class: Class, entries: &[&Entry]) {
    writeln!(text, "## {}\n", class.title()).unwrap();
    if entries.is_empty() {
        writeln!(text, "No entries. The reference table holds no row of this class.\n").unwrap();
        return;
    }
    let unit = class.unit();
    writeln!(text, "{}\n", unit_words(unit)).unwrap();
    let mut cells: BTreeMap<&str, Vec<&Entry>> = BTreeMap::new();
    for entry in entries {
        cells.entry(entry.row.cell.as_str()).or_default().push(entry);
    }
    let mut groups: Vec<(String, Spread)> = cells.iter().filter_map(|(cell, entries)| Some((short(cell).to_string(), spread(entries)?))).collect();
    if cells.len() > 1 {
        groups.extend(spread(entries).map(|all| ("all".to_string(), all)));
    }

    writeln!(text, "| cell | entries | median | 90th percentile | largest | where | above the kit |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|").unwrap();
    for (name, group) in &groups {
        let row = group.worst.row;
        let worst = if name == "all" { format!("{} {}", short(&row.cell), row.place()) } else { row.place() };
        writeln!(
            text,
            "| {name} | {} | {} | {} | {} | {worst} | {} |",
            group.count,
            unit.show(group.median),
            unit.show(group.p90),
            unit.show(group.worst.error),
            group.above
        )
        .unwrap();
    }

    // histogram, one column a cell
    let label_width = (0..BINS).map(|bin| unit.bin_label(bin).len()).max().unwrap_or(0);
    let widths: Vec<usize> = groups.iter().map(|(name, _)| name.len().max(5)).collect();
    let total = &groups.last().expect("a class with entries has a group").1;
    let tallest = total.histogram.iter().copied().max().unwrap_or(0).max(1);
    writeln!(text, "\n```").unwrap();
    let mut head = format!("{:label_width$}", "error");
    for ((name, _), width) in groups.iter().zip(&widths) {
        write!(head, "  {name:>width$}").unwrap();
    }
    writeln!(text, "{}", head.trim_end()).unwrap();
    for bin in 0..BINS {
        let mut line = format!("{:label_width$}", unit.bin_label(bin));
        for ((_, group), width) in groups.iter().zip(&widths) {
            write!(line, "  {:>width$}", group.histogram[bin]).unwrap();
        }
        let bar = (total.histogram[bin] * BAR_WIDTH).div_ceil(tallest);
        writeln!(line, "  {}", "#".repeat(bar)).unwrap();
        text.push_str(line.trim_end());
        text.push('\n');
    }
    writeln!(text, "```\n").unwrap();
}

/// The whole report, and the lines to print.
pub fn render(signoff_folder: &Path, signoff: &SignoffReport, entries: &[Entry]) -> (String, Vec<String>) {
    let mut text = String::new();
    let folder = signoff_folder.display();
    writeln!(text, "# Kit errors by arc class\n").unwrap();
    writeln!(
        text,
        "Written by `eptick report` from `{folder}/{REPORT_JSON}` (signoff {}, verdict {}) and `{folder}/{REFERENCE_CSV}`, {} entries.",
        signoff.version,
        signoff.verdict,
        entries.len()
    )
    .unwrap();
    if !signoff.libraries.is_empty() {
        writeln!(text, "\nSignoff read these libraries:\n\n| library | SHA-256 |\n|---|---|").unwrap();
        for (path, hash) in &signoff.libraries {
            writeln!(text, "| `{path}` | `{hash}` |").unwrap();
        }
    }

    writeln!(text, "\n## Signoff's kit medians\n").unwrap();
    writeln!(
        text,
        "These are signoff's own figures, in per cent, copied as `{REPORT_JSON}` writes them. \
         The classes below take their errors in our own terms, so their medians are not expected to match them.\n"
    )
    .unwrap();
    writeln!(text, "| figure | per cent |\n|---|---|").unwrap();
    for (name, value) in &signoff.medians {
        writeln!(text, "| `{name}` | {value} |").unwrap();
    }

    writeln!(
        text,
        "\n## Errors by arc class\n\n\
         The error of an entry compares our value with the kit's at one index of one table. \
         For a delay or a slew (combinational delay, clock-to-Q, latch D-to-Q and transition) it is `|ours - kit|` \
         as a per cent of `|kit|`, in bins of {:.0} %. \
         For a constraint (setup, hold, recovery, removal and minimum pulse width) it is `|ours - kit|` in picoseconds, \
         in bins of {:.0} ps, because a kit constraint can be near zero. \
         The last bin of each histogram is open above. \
         Percentiles are linear between ranks, and \"above the kit\" counts the entries where our value is the greater. \
         A latch's enable-to-Q arc counts as clock-to-Q.\n",
        Unit::Percent.bin_width(),
        Unit::Picoseconds.bin_width()
    )
    .unwrap();

    let mut summary = Vec::new();
    for (name, value) in &signoff.medians {
        summary.push(format!("{name}: {value} (signoff's {REPORT_JSON})"));
    }
    for class in Class::ALL {
        let members: Vec<&Entry> = entries.iter().filter(|entry| entry.class == class).collect();
        class_section(&mut text, class, &members);
        summary.push(match spread(&members) {
            Some(all) => format!("{}: {} entries, median {}, 90th percentile {}", class.title(), all.count, all.unit.show(all.median), all.unit.show(all.p90)),
            None => format!("{}: no entries", class.title()),
        });
    }
    (text.trim_end().to_string() + "\n", summary)
}

pub struct Report {
    pub text: String,
    pub summary: Vec<String>,
}

pub fn run(signoff_folder: &Path, cells: &Path) -> Result<Report> {
    let read = |name: &str| -> Result<(String, String)> {
        let path = signoff_folder.join(name);
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
        Ok((text, path.display().to_string()))
    };
    let (json, json_origin) = read(REPORT_JSON)?;
    let signoff = parse_signoff(&json, &json_origin)?;
    let (csv, csv_origin) = read(REFERENCE_CSV)?;
    let rows = parse_reference(&csv, &csv_origin)?;
    let entries = class_rows(&rows, cells, &csv_origin)?;
    let (text, summary) = render(signoff_folder, &signoff, &entries);
    Ok(Report { text, summary })
}

/// The signoff folder that `--signoff` names, or the one under the build folder.
pub fn signoff_folder(build: &Path, args: &[String]) -> Result<PathBuf> {
    let mut folder = None;
    let mut args = args.iter();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--signoff" => {
                let path = args.next().ok_or_else(|| anyhow!("--signoff needs a folder\nusage: {USAGE}"))?;
                ensure!(folder.replace(PathBuf::from(path)).is_none(), "--signoff is given twice\nusage: {USAGE}");
            }
            other => bail!("unexpected argument {other}\nusage: {USAGE}"),
        }
    }
    Ok(folder.unwrap_or_else(|| build.join(SIGNOFF_FOLDER)))
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";
    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
    const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
    const INVERTER: &str = "sky130_fd_sc_hd__inv_1";
    const GATE: &str = "sky130_fd_sc_hd__dlclkp_2";

    fn desc(name: &str) -> CellDesc {
        CellDesc::load(Path::new(&format!("cells/{name}.toml"))).unwrap()
    }

    /// A flip-flop with an active-low reset, for the recovery and removal arcs no described
    /// cell has yet.
    fn reset_flop() -> CellDesc {
        toml::from_str(
            r#"
            name = "cell_r"
            kind = "flip_flop"
            ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
            pins = [
                { name = "CLK", direction = "input", clock = true },
                { name = "D", direction = "input" },
                { name = "RESET_B", direction = "input" },
                { name = "Q", direction = "output", function = "IQ" },
            ]
            [[arcs]]
            related_pin = "CLK"
            pin = "RESET_B"
            timing_type = "recovery_rising"
            tables = ["rise_constraint"]
            pass = "captured"
            [[arcs]]
            related_pin = "CLK"
            pin = "RESET_B"
            timing_type = "removal_rising"
            tables = ["rise_constraint"]
            pass = "kept"
            "#,
        )
        .unwrap()
    }

    fn row(cell: &str, arc: &str, timing_type: &str, table: &str, own: f64, kit: f64) -> Row {
        Row {
            line: 2,
            cell: cell.into(),
            arc: arc.into(),
            timing_type: timing_type.into(),
            table: table.into(),
            index: "0 0".into(),
            own_ps: own,
            kit_ps: kit,
        }
    }

    fn class(cell: &CellDesc, arc: &str, timing_type: &str, table: &str) -> Result<Class> {
        class_of(&row(&cell.name, arc, timing_type, table, 1.0, 1.0), cell)
    }

    #[test]
    fn each_kind_of_row_is_classed() {
        let (inverter, flop, latch, gate, reset) = (desc(INVERTER), desc(FLOP), desc(LATCH), desc(GATE), reset_flop());
        let cases = [
            (&inverter, "A-Y", "combinational", "cell_rise", Class::CombinationalDelay),
            (&inverter, "A-Y", "combinational", "cell_fall", Class::CombinationalDelay),
            (&inverter, "A-Y", "combinational", "rise_transition", Class::Transition),
            (&gate, "CLK-GCLK", "combinational", "cell_rise", Class::CombinationalDelay),
            (&flop, "CLK-Q", "rising_edge", "cell_rise", Class::ClockToQ),
            (&flop, "CLK-Q", "rising_edge", "fall_transition", Class::Transition),
            (&latch, "GATE-Q", "rising_edge", "cell_fall", Class::ClockToQ),
            (&latch, "D-Q", "combinational", "cell_rise", Class::LatchDToQ),
            (&latch, "D-Q", "combinational", "cell_fall", Class::LatchDToQ),
            (&latch, "D-Q", "combinational", "fall_transition", Class::Transition),
            (&flop, "CLK-D", "setup_rising", "rise_constraint", Class::Setup),
            (&flop, "CLK-D", "hold_rising", "fall_constraint", Class::Hold),
            (&latch, "GATE-D", "setup_falling", "fall_constraint", Class::Setup),
            (&latch, "GATE-D", "hold_falling", "rise_constraint", Class::Hold),
            (&reset, "CLK-RESET_B", "recovery_rising", "rise_constraint", Class::Recovery),
            (&reset, "CLK-RESET_B", "removal_rising", "rise_constraint", Class::Removal),
            (&flop, "CLK-CLK", "min_pulse_width", "fall_constraint", Class::PulseWidth),
            (&latch, "GATE-GATE", "min_pulse_width", "rise_constraint", Class::PulseWidth),
        ];
        for (cell, arc, timing_type, table, expected) in cases {
            assert_eq!(class(cell, arc, timing_type, table).unwrap(), expected, "{} {arc} {timing_type} {table}", cell.name);
        }
    }

    #[test]
    fn rows_that_fit_no_class_fail() {
        let (flop, latch) = (desc(FLOP), desc(LATCH));
        let cases = [
            (&flop, "CLK-Q", "clear", "cell_fall", "unknown timing_type \"clear\""),
            (&flop, "CLK-Q", "rising_edge", "rise_power", "unknown table \"rise_power\""),
            (&flop, "CLK-Q", "rising_edge", "rise_constraint", "a rise_constraint table on a rising_edge arc"),
            (&flop, "CLK-D", "setup_rising", "cell_rise", "a cell_rise table on a setup_rising arc"),
            (&flop, "CLK-CLK", "min_pulse_width", "cell_rise", "a cell_rise table on a min_pulse_width arc"),
            (&latch, "GATE-GATE", "min_pulse_width", "fall_constraint", "has no min_pulse_width arc GATE-GATE with a fall_constraint table"),
            (&flop, "CLKQ", "rising_edge", "cell_rise", "is not named RELATED-PIN"),
            (&flop, "D-Q", "combinational", "cell_rise", "has no combinational arc D-Q"),
            (&latch, "GATE-Q", "falling_edge", "cell_rise", "has no falling_edge arc GATE-Q"),
        ];
        for (cell, arc, timing_type, table, says) in cases {
            let message = class(cell, arc, timing_type, table).unwrap_err().to_string();
            assert!(message.contains(says), "{message}");
        }
    }

    #[test]
    fn a_cell_with_no_description_fails() {
        let rows = parse_reference(&format!("{HEADER}\nsky130_fd_sc_hd__nokit_1,A-Y,combinational,cell_rise,0 0,1,1\n"), "t.csv").unwrap();
        let message = format!("{:#}", class_rows(&rows, Path::new("cells"), "t.csv").unwrap_err());
        assert!(message.contains("t.csv line 2: cell sky130_fd_sc_hd__nokit_1 has no description"), "{message}");
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[1.0, 2.0, 7.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 6.0, 7.0]), Some(4.0));
        assert_eq!(median(&[5.0]), Some(5.0));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn percentile_is_linear_between_ranks() {
        // rank 0.9 * 10 = 9, exactly the tenth of eleven
        let eleven: Vec<f64> = (0..=10).map(|k| k as f64 * 10.0).collect();
        assert_eq!(percentile(&eleven, 90.0), Some(90.0));
        // rank 0.9 * 4 = 3.6, so 30 + 0.6 * (70 - 30)
        let five = [0.0, 10.0, 20.0, 30.0, 70.0];
        assert!((percentile(&five, 90.0).unwrap() - 54.0).abs() < 1e-12);
        assert_eq!(percentile(&five, 0.0), Some(0.0));
        assert_eq!(percentile(&five, 100.0), Some(70.0));
        assert_eq!(percentile(&[], 90.0), None);
        assert_eq!(percentile(&five, 100.5), None);
    }

    fn entry(row: &Row, class: Class) -> Entry<'_> {
        Entry { class, row, error: row.error(class).unwrap() }
    }

    #[test]
    fn delays_are_taken_in_per_cent_and_constraints_in_picoseconds() {
        // ours 30 ps, the kit's 20 ps: 50 %, not the 33 % taken against ours
        assert!((row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 30.0, 20.0).error(Class::ClockToQ).unwrap() - 50.0).abs() < 1e-12);
        assert!((row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 20.0, 30.0).error(Class::ClockToQ).unwrap() - 100.0 / 3.0).abs() < 1e-12);
        // a negative delay of the kit's
        assert!((row(INVERTER, "A-Y", "combinational", "cell_fall", -15.0, -10.0).error(Class::CombinationalDelay).unwrap() - 50.0).abs() < 1e-12);
        // constraints in ps either side of the kit's, and a kit zero is fine there
        assert!((row(FLOP, "CLK-D", "hold_rising", "rise_constraint", -15.0, -10.0).error(Class::Hold).unwrap() - 5.0).abs() < 1e-12);
        assert!((row(FLOP, "CLK-D", "setup_rising", "rise_constraint", 36.5, -5.5).error(Class::Setup).unwrap() - 42.0).abs() < 1e-12);
        assert_eq!(row(FLOP, "CLK-D", "hold_rising", "rise_constraint", 0.002, 0.0).error(Class::Hold).unwrap(), 0.002);
        assert_eq!(row(FLOP, "CLK-CLK", "min_pulse_width", "rise_constraint", 100.0, 234.0).error(Class::PulseWidth).unwrap(), 134.0);
    }

    #[test]
    fn a_kit_zero_in_a_delay_or_slew_row_fails() {
        let text = format!("{HEADER}\n{INVERTER},A-Y,combinational,cell_rise,0 0,10,12\n{INVERTER},A-Y,combinational,cell_fall,0 1,17.3,0\n");
        let rows = parse_reference(&text, "t.csv").unwrap();
        let message = format!("{:#}", class_rows(&rows, Path::new("cells"), "t.csv").unwrap_err());
        assert!(message.contains("t.csv line 3: the kit's cell_fall is 0 ps"), "{message}");

        let text = format!("{HEADER}\n{FLOP},CLK-Q,rising_edge,rise_transition,0 0,10,-0\n");
        let rows = parse_reference(&text, "t.csv").unwrap();
        let message = format!("{:#}", class_rows(&rows, Path::new("cells"), "t.csv").unwrap_err());
        assert!(message.contains("t.csv line 2: the kit's rise_transition is 0 ps"), "{message}");

        // a kit zero in a constraint row is an error of |ours| ps
        let text = format!("{HEADER}\n{FLOP},CLK-D,hold_rising,rise_constraint,0 0,-3,0\n");
        let rows = parse_reference(&text, "t.csv").unwrap();
        let entries = class_rows(&rows, Path::new("cells"), "t.csv").unwrap();
        assert_eq!((entries[0].class, entries[0].error), (Class::Hold, 3.0));
    }

    #[test]
    fn a_row_just_past_a_bin_edge_lands_in_the_next_bin() {
        let delay = |own: f64| Unit::Percent.bin_of(row(INVERTER, "A-Y", "combinational", "cell_rise", own, 100.0).error(Class::CombinationalDelay).unwrap());
        assert_eq!((delay(109.999), delay(110.0), delay(110.001)), (0, 1, 1));
        assert_eq!((delay(89.999), delay(89.0)), (1, 1));
        assert_eq!((delay(199.999), delay(200.001), delay(5000.0)), (9, 10, 10));

        let hold = |own: f64| Unit::Picoseconds.bin_of(row(FLOP, "CLK-D", "hold_rising", "rise_constraint", own, -10.0).error(Class::Hold).unwrap());
        assert_eq!((hold(-0.001), hold(0.0), hold(0.001)), (0, 1, 1));
        assert_eq!((hold(-19.999), hold(-20.0), hold(-20.001)), (0, 1, 1));
        assert_eq!((hold(89.999), hold(90.001), hold(500.0)), (9, 10, 10));

        assert_eq!(Unit::Percent.bin_label(0), "0 to 10 %");
        assert_eq!(Unit::Percent.bin_label(BINS - 1), "100 % and over");
        assert_eq!(Unit::Picoseconds.bin_label(1), "10 to 20 ps");
        assert_eq!(Unit::Picoseconds.bin_label(BINS - 1), "100 ps and over");
    }

    #[test]
    fn the_largest_error_is_found_in_either_order() {
        // 20 ps and 20 % against 4 ps and 200 %: the unit of the class picks the worst
        let wide = row(FLOP, "CLK-D", "setup_rising", "rise_constraint", 120.0, 100.0);
        let narrow = row(FLOP, "CLK-D", "setup_rising", "fall_constraint", 6.0, 2.0);
        let (wide, narrow) = (entry(&wide, Class::Setup), entry(&narrow, Class::Setup));
        for entries in [vec![&wide, &narrow], vec![&narrow, &wide]] {
            let found = spread(&entries).unwrap();
            assert_eq!((found.unit, found.worst.row.table.as_str(), found.above), (Unit::Picoseconds, "rise_constraint", 2));
            assert!((found.median - 12.0).abs() < 1e-9);
            assert_eq!((found.histogram[0], found.histogram[2]), (1, 1));
        }

        let wide = row(INVERTER, "A-Y", "combinational", "cell_rise", 120.0, 100.0);
        let narrow = row(INVERTER, "A-Y", "combinational", "cell_fall", 6.0, 2.0);
        let (wide, narrow) = (entry(&wide, Class::CombinationalDelay), entry(&narrow, Class::CombinationalDelay));
        for entries in [vec![&wide, &narrow], vec![&narrow, &wide]] {
            let found = spread(&entries).unwrap();
            assert_eq!((found.unit, found.worst.row.table.as_str()), (Unit::Percent, "cell_fall"));
            assert!((found.median - 110.0).abs() < 1e-9);
            assert_eq!((found.histogram[2], found.histogram[BINS - 1]), (1, 1));
        }

        // one below the kit and one above, in both orders
        let below = row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 80.0, 100.0);
        let above = row(FLOP, "CLK-Q", "rising_edge", "cell_fall", 110.0, 100.0);
        let (below, above) = (entry(&below, Class::ClockToQ), entry(&above, Class::ClockToQ));
        for entries in [vec![&below, &above], vec![&above, &below]] {
            let found = spread(&entries).unwrap();
            assert_eq!((found.worst.row.table.as_str(), found.above), ("cell_rise", 1));
        }
        assert!(spread(&[]).is_none());
    }

    #[test]
    fn a_reference_table_reads() {
        let text = format!("{HEADER}\r\n{FLOP},CLK-Q,rising_edge,cell_rise,0 1,149.955,265.243\r\n{FLOP},CLK-D,hold_rising,rise_constraint,2 2,-1.5,0.748275\r\n");
        let rows = parse_reference(&text, "t.csv").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!((rows[0].line, rows[0].index.as_str(), rows[0].own_ps, rows[0].kit_ps), (2, "0 1", 149.955, 265.243));
        assert_eq!((rows[1].line, rows[1].timing_type.as_str(), rows[1].own_ps), (3, "hold_rising", -1.5));
    }

    #[test]
    fn garbled_reference_tables_fail() {
        let good = format!("{FLOP},CLK-Q,rising_edge,cell_rise,0 1,149.955,265.243");
        let cases = [
            (format!("{HEADER}\n{good}\n{FLOP},CLK-Q,rising_edge,cell_rise,0 2,149.955\n"), "t.csv line 3: 6 fields where the header has 7"),
            (format!("{HEADER}\n{FLOP},CLK-Q,rising_edge,cell_rise,0 2,14a.9,265.2\n"), "t.csv line 2: own_ps \"14a.9\" is not a number"),
            (format!("{HEADER}\n{FLOP},CLK-Q,rising_edge,cell_rise,0 2,149.9,nan\n"), "t.csv line 2: kit_ps \"nan\" is not finite"),
            (format!("{HEADER}\n{FLOP},,rising_edge,cell_rise,0 2,149.9,265.2\n"), "t.csv line 2: no arc"),
            (format!("cell,arc,timing_type,table,index,own_ps\n{FLOP},CLK-Q,rising_edge,cell_rise,0 2,149.9\n"), "the header has no column kit_ps"),
            (format!("{HEADER}\n"), "t.csv: no rows below the header"),
            (String::new(), "t.csv: empty"),
        ];
        for (text, says) in cases {
            let message = parse_reference(&text, "t.csv").unwrap_err().to_string();
            assert!(message.contains(says), "{message}");
        }
    }

    #[test]
    fn the_kit_medians_keep_their_text() {
        let text = r#"{"version": "1.6c", "verdict": "PASS",
                       "figures": {"kit_median_error_tt_plain_pct": 8.553800, "kit_median_error_tt_constraints_pct":2.50919e1,
                                   "kit_median_error_tt_extracted_pct": null},
                       "inputs": {"build/lib/tt/a.lib": "5f87", "tests/x.patch": "880"}}"#;
        let report = parse_signoff(text, "r.json").unwrap();
        assert_eq!((report.version.as_str(), report.verdict.as_str()), ("1.6c", "PASS"));
        assert_eq!(report.medians, vec![(PLAIN_FIGURE, "8.553800".to_string()), (CONSTRAINT_FIGURE, "2.50919e1".to_string())]);
        assert_eq!(report.libraries, vec![("build/lib/tt/a.lib".to_string(), "5f87".to_string())]);
    }

    #[test]
    fn a_garbled_signoff_report_fails() {
        let both = format!(r#""{PLAIN_FIGURE}": 8.55, "{CONSTRAINT_FIGURE}": 25.09"#);
        let cases = [
            (r#"{"verdict": "PASS", "figures": {"#.to_string(), "r.json: EOF"),
            (String::new(), "r.json: EOF"),
            (format!(r#"{{"figures": {{{both}}}}}"#), "r.json: no verdict"),
            (r#"{"verdict": "PASS"}"#.to_string(), "r.json: no figures"),
            (format!(r#"{{"verdict": "PASS", "figures": {{"{PLAIN_FIGURE}": 8.55}}}}"#), &format!("r.json has no figure {CONSTRAINT_FIGURE}")),
            (format!(r#"{{"verdict": "PASS", "figures": {{"{CONSTRAINT_FIGURE}": 25.09}}}}"#), &format!("r.json has no figure {PLAIN_FIGURE}")),
            (format!(r#"{{"verdict": "PASS", "figures": {{"{PLAIN_FIGURE}": "8.55", "{CONSTRAINT_FIGURE}": 25.09}}}}"#), "figure kit_median_error_tt_plain_pct is \"8.55\", not a number"),
            (format!(r#"{{"verdict": "PASS", "figures": {{"{PLAIN_FIGURE}": 8.55, "{CONSTRAINT_FIGURE}": null}}}}"#), "figure kit_median_error_tt_constraints_pct is null, not a number"),
            (format!(r#"{{"verdict": "PASS", "figures": {{"{PLAIN_FIGURE}": [8.55], "{CONSTRAINT_FIGURE}": 25.09}}}}"#), "is [8.55], not a number"),
            (format!(r#"{{"verdict": "PASS", "figures": {{"{PLAIN_FIGURE}": 8.5.5, "{CONSTRAINT_FIGURE}": 25.09}}}}"#), "r.json: "),
        ];
        for (text, says) in &cases {
            let message = parse_signoff(text, "r.json").unwrap_err().to_string();
            assert!(message.contains(says), "{text}: {message}");
        }
    }

    /// A signoff folder of a report.json and a reference table in the temporary folder.
    fn signoff_folder_with(name: &str, json: Option<&str>, csv: Option<&str>) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("eptick-report-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(folder.join("models")).unwrap();
        if let Some(json) = json {
            std::fs::write(folder.join(REPORT_JSON), json).unwrap();
        }
        if let Some(csv) = csv {
            std::fs::write(folder.join(REFERENCE_CSV), csv).unwrap();
        }
        folder
    }

    const JSON: &str = r#"{"version": "1.6c", "verdict": "PASS",
        "figures": {"kit_median_error_tt_plain_pct": 8.553800, "kit_median_error_tt_constraints_pct": 25.0919}}"#;

    #[test]
    fn a_whole_report_is_written() {
        let csv = format!(
            "{HEADER}\n{INVERTER},A-Y,combinational,cell_rise,0 0,11.5,10\n{FLOP},CLK-Q,rising_edge,cell_fall,0 0,300,250\n\
             {FLOP},CLK-D,hold_rising,rise_constraint,0 0,-17,-1\n{FLOP},CLK-D,hold_rising,fall_constraint,0 1,4,1\n"
        );
        let folder = signoff_folder_with("whole", Some(JSON), Some(&csv));
        let report = run(&folder, Path::new("cells")).unwrap();
        std::fs::remove_dir_all(&folder).ok();
        assert!(report.text.contains("| `kit_median_error_tt_plain_pct` | 8.553800 |"), "{}", report.text);
        assert!(report.text.contains("| `kit_median_error_tt_constraints_pct` | 25.0919 |"), "{}", report.text);
        assert!(report.text.contains("| inv_1 | 1 | 15.00 % | 15.00 % | 15.00 % |"), "{}", report.text);
        assert!(report.text.contains("| dfxtp_1 | 2 | 9.50 ps | 14.70 ps | 16.00 ps | CLK-D rise_constraint [0 0]"), "{}", report.text);
        assert!(report.text.contains("Errors in picoseconds, in bins of 10 ps."), "{}", report.text);
        let bins: Vec<&str> = report.text.lines().filter(|line| line.starts_with("0 to 10 ps") || line.starts_with("10 to 20 ps")).collect();
        assert_eq!(bins.len(), 2, "{}", report.text);
        assert!(bins.iter().all(|line| line.ends_with(" 1  ########################################")), "{bins:?}");
        assert!(report.text.contains("## Recovery\n\nNo entries."), "{}", report.text);
        assert_eq!(report.summary[0], "kit_median_error_tt_plain_pct: 8.553800 (signoff's report.json)");
        assert_eq!(report.summary[1], "kit_median_error_tt_constraints_pct: 25.0919 (signoff's report.json)");
        assert!(report.summary.contains(&"Hold: 2 entries, median 9.50 ps, 90th percentile 14.70 ps".to_string()), "{:?}", report.summary);
    }

    #[test]
    fn missing_or_garbled_files_fail_by_name() {
        let good = format!("{HEADER}\n{FLOP},CLK-Q,rising_edge,cell_rise,0 1,149.955,265.243\n");
        let cases = [
            (None, Some(good.clone()), "report.json: cannot read"),
            (Some(JSON), None, "reference.tt.csv: cannot read"),
            (Some(r#"{"verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": 8.55}}"#), Some(good.clone()), "report.json has no figure kit_median_error_tt_constraints_pct"),
            (Some(JSON), Some(good.replace("149.955", "149,955")), "reference.tt.csv line 2: 8 fields where the header has 7"),
            (Some(JSON), Some(good.replace("265.243", "2.6e2x")), "reference.tt.csv line 2: kit_ps \"2.6e2x\" is not a number"),
            (Some(JSON), Some(good.replace(",own_ps", ",ours_ps")), "reference.tt.csv: the header has no column own_ps"),
        ];
        for (k, (json, csv, says)) in cases.into_iter().enumerate() {
            let folder = signoff_folder_with(&format!("missing-{k}"), json, csv.as_deref());
            let message = format!("{:#}", run(&folder, Path::new("cells")).err().unwrap());
            std::fs::remove_dir_all(&folder).ok();
            assert!(message.contains(says), "{message}");
        }
    }

    #[test]
    fn the_signoff_folder_defaults_under_the_build() {
        assert_eq!(signoff_folder(Path::new("b"), &[]).unwrap(), Path::new("b/signoff/eptick"));
        let named = ["--signoff".to_string(), "x/y".to_string()];
        assert_eq!(signoff_folder(Path::new("b"), &named).unwrap(), Path::new("x/y"));
        assert!(signoff_folder(Path::new("b"), &named[..1]).is_err());
        assert!(signoff_folder(Path::new("b"), &["x".to_string()]).is_err());
        assert!(signoff_folder(Path::new("b"), &[named.clone(), named].concat()).is_err());
    }

    #[test]
    fn an_empty_class_is_written_as_such() {
        let mut text = String::new();
        class_section(&mut text, Class::Recovery, &[]);
        assert!(text.contains("## Recovery") && text.contains("No entries"), "{text}");
        assert!(!text.contains("0.00 %"), "{text}");
    }
}
