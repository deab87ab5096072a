//! Errors of our tables against the kit's, by arc class. Signoff's reference check writes
//! every entry it compares, our value and the kit's at one index of one table, to
//! models/reference.tt.csv. We class each row by its timing type and table, take its error as
//! signoff does, and write the spread of each class and cell. The rows are also pooled as
//! signoff pools them, and the two medians must come out as the figures in its report.json.

use crate::cell::CellDesc;
use crate::pending::CELL_PREFIX;
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const USAGE: &str = "eptick report [--signoff DIR]";

/// Signoff's own folder under the build folder.
pub const SIGNOFF_FOLDER: &str = "signoff/eptick";
pub const REFERENCE_CSV: &str = "models/reference.tt.csv";
pub const REPORT_JSON: &str = "report.json";

pub const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

/// Signoff divides by the kit's value, floored at 1e-15 s.
pub const KIT_FLOOR_PS: f64 = 1e-3;

/// Our pooled medians must come within this many percentage points of signoff's figures.
/// The CSV holds 6 significant figures, which moves a median by about 1e-4 points.
pub const FIGURE_TOLERANCE_PP: f64 = 0.01;

pub const PLAIN_FIGURE: &str = "kit_median_error_tt_plain_pct";
pub const CONSTRAINT_FIGURE: &str = "kit_median_error_tt_constraints_pct";
const EXTRACTED_FIGURE: &str = "kit_median_error_tt_extracted_pct";

/// Histogram bins are 10 % wide, with the last one open above 100 %.
pub const BINS: usize = 11;
const BIN_PCT: f64 = 10.0;
const BAR_WIDTH: usize = 40;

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
    /// Percent of the kit's value, as signoff's reference check takes it.
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps).abs() / self.kit_ps.abs().max(KIT_FLOOR_PS)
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

/// Classes every row, reading the cell descriptions from `cells`.
pub fn class_rows<'a>(rows: &'a [Row], cells: &Path, origin: &str) -> Result<Vec<(Class, &'a Row)>> {
    let mut descriptions: BTreeMap<&str, CellDesc> = BTreeMap::new();
    let mut classed = Vec::with_capacity(rows.len());
    for row in rows {
        if !descriptions.contains_key(row.cell.as_str()) {
            let desc = CellDesc::load(&cells.join(format!("{}.toml", row.cell)))
                .with_context(|| format!("{origin} line {}: cell {} has no description", row.line, row.cell))?;
            descriptions.insert(&row.cell, desc);
        }
        let class = class_of(row, &descriptions[row.cell.as_str()]).with_context(|| format!("{origin} line {}", row.line))?;
        classed.push((class, row));
    }
    Ok(classed)
}

/// The median as signoff takes it, the mean of the middle two of an even count.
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

fn sorted(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut values: Vec<f64> = values.collect();
    values.sort_by(f64::total_cmp);
    values
}

pub fn bin_of(error_pct: f64) -> usize {
    ((error_pct / BIN_PCT).floor() as usize).min(BINS - 1)
}

fn bin_label(bin: usize) -> String {
    if bin == BINS - 1 {
        format!("{:.0} % and over", bin as f64 * BIN_PCT)
    } else {
        format!("{:.0} to {:.0} %", bin as f64 * BIN_PCT, (bin + 1) as f64 * BIN_PCT)
    }
}

/// Count, median, 90th percentile and the largest error of a group of rows.
#[derive(Debug, Clone)]
pub struct Spread<'a> {
    pub count: usize,
    pub median: f64,
    pub p90: f64,
    pub worst: &'a Row,
    /// rows where our value is greater than the kit's
    pub above: usize,
    pub histogram: [usize; BINS],
}

pub fn spread<'a>(rows: &[&'a Row]) -> Option<Spread<'a>> {
    let errors = sorted(rows.iter().map(|row| row.error_pct()));
    let mut worst = *rows.first()?;
    for row in rows {
        if row.error_pct() > worst.error_pct() {
            worst = row;
        }
    }
    let mut histogram = [0; BINS];
    for error in &errors {
        histogram[bin_of(*error)] += 1;
    }
    Some(Spread {
        count: rows.len(),
        median: median(&errors)?,
        p90: percentile(&errors, 90.0)?,
        worst,
        above: rows.iter().filter(|row| row.own_ps > row.kit_ps).count(),
        histogram,
    })
}

/// What we read of signoff's report.json.
#[derive(Debug, Clone, PartialEq)]
pub struct SignoffReport {
    pub version: String,
    pub verdict: String,
    pub figures: BTreeMap<String, f64>,
    /// the Liberty files signoff read, with their SHA-256
    pub libraries: Vec<(String, String)>,
}

pub fn parse_signoff(text: &str, origin: &str) -> Result<SignoffReport> {
    let json: serde_json::Value = serde_json::from_str(text).map_err(|e| anyhow!("{origin}: {e}"))?;
    let verdict = json.get("verdict").and_then(|v| v.as_str()).ok_or_else(|| anyhow!("{origin}: no verdict"))?;
    let version = json.get("version").and_then(|v| v.as_str()).unwrap_or("of unstated version");
    let figures = json.get("figures").and_then(|v| v.as_object()).ok_or_else(|| anyhow!("{origin}: no figures"))?;
    let figures = figures
        .iter()
        .map(|(name, value)| Ok((name.clone(), value.as_f64().ok_or_else(|| anyhow!("{origin}: figure {name} is not a number"))?)))
        .collect::<Result<BTreeMap<_, _>>>()?;
    let libraries = json
        .get("inputs")
        .and_then(|v| v.as_object())
        .map(|inputs| {
            inputs
                .iter()
                .filter(|(path, _)| path.ends_with(".lib"))
                .map(|(path, hash)| (path.clone(), hash.as_str().unwrap_or("").to_string()))
                .collect()
        })
        .unwrap_or_default();
    Ok(SignoffReport { version: version.to_string(), verdict: verdict.to_string(), figures, libraries })
}

/// One of signoff's kit medians, worked again from the reference table.
#[derive(Debug, Clone, PartialEq)]
pub struct Agreement {
    pub figure: &'static str,
    pub pool: &'static str,
    pub count: usize,
    pub ours: f64,
    pub signoff: f64,
}

impl Agreement {
    pub fn difference(&self) -> f64 {
        self.ours - self.signoff
    }

    pub fn agrees(&self) -> bool {
        self.difference().abs() <= FIGURE_TOLERANCE_PP
    }
}

/// Signoff pools every delay and slew entry of the cells it takes as plain netlists for one
/// figure, and every constraint entry for the other. The reference table does not say which
/// cells signoff took as extracted, so a report with an extracted figure is refused.
pub fn pooled(rows: &[Row], signoff: &SignoffReport, origin: &str) -> Result<Vec<Agreement>> {
    ensure!(
        !signoff.figures.contains_key(EXTRACTED_FIGURE),
        "{origin} gives {EXTRACTED_FIGURE}, and the reference table does not say which cells it pools"
    );
    let (mut timed, mut constraints) = (Vec::new(), Vec::new());
    for row in rows {
        match table_kind(&row.table).with_context(|| format!("reference table line {}", row.line))? {
            TableKind::Constraint => constraints.push(row.error_pct()),
            _ => timed.push(row.error_pct()),
        }
    }

    let mut agreements = Vec::new();
    for (figure, pool, errors) in [(PLAIN_FIGURE, "delays and slews", timed), (CONSTRAINT_FIGURE, "constraints", constraints)] {
        let errors = sorted(errors.into_iter());
        let ours = median(&errors).ok_or_else(|| anyhow!("the reference table has no {pool} to pool for {figure}"))?;
        let value = *signoff.figures.get(figure).ok_or_else(|| anyhow!("{origin} has no figure {figure}"))?;
        agreements.push(Agreement { figure, pool, count: errors.len(), ours, signoff: value });
    }
    Ok(agreements)
}

fn short(cell: &str) -> &str {
    cell.strip_prefix(CELL_PREFIX).unwrap_or(cell)
}

fn pct(value: f64) -> String {
    format!("{value:.2} %")
}

/// The spread of one class: a row a cell and one for all of them, and the histogram.
fn class_section(text: &mut String, class: Class, rows: &[&Row]) {
    writeln!(text, "## {}\n", class.title()).unwrap();
    if rows.is_empty() {
        writeln!(text, "No entries. The reference table holds no row of this class.\n").unwrap();
        return;
    }
    let mut cells: BTreeMap<&str, Vec<&Row>> = BTreeMap::new();
    for row in rows {
        cells.entry(row.cell.as_str()).or_default().push(row);
    }
    let mut groups: Vec<(String, Spread)> = cells.iter().filter_map(|(cell, rows)| Some((short(cell).to_string(), spread(rows)?))).collect();
    if cells.len() > 1 {
        groups.extend(spread(rows).map(|all| ("all".to_string(), all)));
    }

    writeln!(text, "| cell | entries | median | 90th percentile | largest | where | above the kit |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|").unwrap();
    for (name, group) in &groups {
        let worst = if name == "all" { format!("{} {}", short(&group.worst.cell), group.worst.place()) } else { group.worst.place() };
        writeln!(
            text,
            "| {name} | {} | {} | {} | {} | {worst} | {} |",
            group.count,
            pct(group.median),
            pct(group.p90),
            pct(group.worst.error_pct()),
            group.above
        )
        .unwrap();
    }

    // histogram, one column a cell
    let label_width = (0..BINS).map(|bin| bin_label(bin).len()).max().unwrap_or(0);
    let widths: Vec<usize> = groups.iter().map(|(name, _)| name.len().max(5)).collect();
    let total = &groups.last().expect("a class with rows has a group").1;
    let tallest = total.histogram.iter().copied().max().unwrap_or(0).max(1);
    writeln!(text, "\n```").unwrap();
    let mut head = format!("{:label_width$}", "error");
    for ((name, _), width) in groups.iter().zip(&widths) {
        write!(head, "  {name:>width$}").unwrap();
    }
    writeln!(text, "{}", head.trim_end()).unwrap();
    for bin in 0..BINS {
        let mut line = format!("{:label_width$}", bin_label(bin));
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

/// The whole report, and a line for each class to print.
pub fn render(signoff_folder: &Path, signoff: &SignoffReport, classed: &[(Class, &Row)], agreements: &[Agreement]) -> (String, Vec<String>) {
    let mut text = String::new();
    let folder = signoff_folder.display();
    writeln!(text, "# Kit errors by arc class\n").unwrap();
    writeln!(
        text,
        "Written by `eptick report` from `{folder}/{REPORT_JSON}` (signoff {}, verdict {}) and `{folder}/{REFERENCE_CSV}`, {} entries.",
        signoff.version,
        signoff.verdict,
        classed.len()
    )
    .unwrap();
    if !signoff.libraries.is_empty() {
        writeln!(text, "\nSignoff read these libraries:\n\n| library | SHA-256 |\n|---|---|").unwrap();
        for (path, hash) in &signoff.libraries {
            writeln!(text, "| `{path}` | `{hash}` |").unwrap();
        }
    }
    writeln!(
        text,
        "\nThe error of an entry is the difference between our value and the kit's at one index of one table, \
         as a share of the kit's value (floored at {KIT_FLOOR_PS} ps), which is how signoff's reference check takes it. \
         Percentiles are linear between ranks, and \"above the kit\" counts the entries where our value is the greater. \
         A latch's enable-to-Q arc counts as clock-to-Q.\n"
    )
    .unwrap();

    writeln!(text, "## Signoff's medians worked again\n").unwrap();
    writeln!(text, "Each must agree within {FIGURE_TOLERANCE_PP} percentage points.\n").unwrap();
    writeln!(text, "| figure | pooled | entries | signoff | ours | difference | agrees |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|").unwrap();
    for agreement in agreements {
        writeln!(
            text,
            "| `{}` | {} | {} | {:.4} % | {:.4} % | {:+.4} pp | {} |",
            agreement.figure,
            agreement.pool,
            agreement.count,
            agreement.signoff,
            agreement.ours,
            agreement.difference(),
            if agreement.agrees() { "yes" } else { "no" }
        )
        .unwrap();
    }
    text.push('\n');

    let mut summary = Vec::new();
    for class in Class::ALL {
        let rows: Vec<&Row> = classed.iter().filter(|(c, _)| *c == class).map(|(_, row)| *row).collect();
        class_section(&mut text, class, &rows);
        summary.push(match spread(&rows) {
            Some(all) => format!("{}: {} entries, median {}, 90th percentile {}", class.title(), all.count, pct(all.median), pct(all.p90)),
            None => format!("{}: no entries", class.title()),
        });
    }
    for agreement in agreements {
        summary.push(format!(
            "{}: signoff {:.4} %, ours {:.4} % from {} entries ({:+.4} pp)",
            agreement.figure,
            agreement.signoff,
            agreement.ours,
            agreement.count,
            agreement.difference()
        ));
    }
    (text.trim_end().to_string() + "\n", summary)
}

pub struct Report {
    pub text: String,
    pub summary: Vec<String>,
    pub agreements: Vec<Agreement>,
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
    let classed = class_rows(&rows, cells, &csv_origin)?;
    let agreements = pooled(&rows, &signoff, &json_origin)?;
    let (text, summary) = render(signoff_folder, &signoff, &classed, &agreements);
    Ok(Report { text, summary, agreements })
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

    #[test]
    fn error_is_relative_to_the_kit() {
        // ours 30 ps, the kit's 20 ps: 50 %, not the 33 % taken against ours
        assert!((row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 30.0, 20.0).error_pct() - 50.0).abs() < 1e-12);
        assert!((row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 20.0, 30.0).error_pct() - 100.0 / 3.0).abs() < 1e-12);
        // a negative hold of the kit's
        assert!((row(FLOP, "CLK-D", "hold_rising", "rise_constraint", -15.0, -10.0).error_pct() - 50.0).abs() < 1e-12);
        // the kit's zero is floored at 0.001 ps
        assert!((row(FLOP, "CLK-D", "hold_rising", "rise_constraint", 0.002, 0.0).error_pct() - 200.0).abs() < 1e-9);
    }

    #[test]
    fn histogram_bins_are_ten_percent_wide() {
        assert_eq!(bin_of(0.0), 0);
        assert_eq!(bin_of(9.999), 0);
        assert_eq!(bin_of(10.0), 1);
        assert_eq!(bin_of(99.99), 9);
        assert_eq!(bin_of(100.0), 10);
        assert_eq!(bin_of(5000.0), 10);
        assert_eq!(bin_label(0), "0 to 10 %");
        assert_eq!(bin_label(10), "100 % and over");
    }

    #[test]
    fn the_largest_error_is_found_in_either_order() {
        let small = row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 11.0, 10.0);
        let large = row(FLOP, "CLK-Q", "rising_edge", "cell_fall", 13.0, 10.0);
        for rows in [vec![&small, &large], vec![&large, &small]] {
            let found = spread(&rows).unwrap();
            assert_eq!(found.worst.table, "cell_fall");
            assert_eq!(found.above, 2);
            assert!((found.median - 20.0).abs() < 1e-9);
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

    fn signoff(plain: Option<f64>, constraints: Option<f64>) -> SignoffReport {
        let mut figures = BTreeMap::new();
        figures.extend(plain.map(|value| (PLAIN_FIGURE.to_string(), value)));
        figures.extend(constraints.map(|value| (CONSTRAINT_FIGURE.to_string(), value)));
        SignoffReport { version: "1".into(), verdict: "PASS".into(), figures, libraries: vec![] }
    }

    /// Delays at 10 %, 20 % and 30 % from the kit, a slew at 40 %, and constraints at 50 %
    /// and 70 %: the pools' medians are 25 % and 60 %.
    fn pool_rows() -> Vec<Row> {
        vec![
            row(INVERTER, "A-Y", "combinational", "cell_rise", 110.0, 100.0),
            row(INVERTER, "A-Y", "combinational", "cell_fall", 80.0, 100.0),
            row(FLOP, "CLK-Q", "rising_edge", "cell_rise", 130.0, 100.0),
            row(FLOP, "CLK-Q", "rising_edge", "rise_transition", 60.0, 100.0),
            row(FLOP, "CLK-D", "setup_rising", "rise_constraint", 150.0, 100.0),
            row(FLOP, "CLK-D", "hold_rising", "fall_constraint", -17.0, -10.0),
        ]
    }

    #[test]
    fn pooled_medians_by_hand() {
        let agreements = pooled(&pool_rows(), &signoff(Some(25.0), Some(60.0)), "r.json").unwrap();
        assert_eq!(agreements.len(), 2);
        assert_eq!((agreements[0].figure, agreements[0].count), (PLAIN_FIGURE, 4));
        assert!((agreements[0].ours - 25.0).abs() < 1e-9 && agreements[0].agrees());
        assert_eq!((agreements[1].figure, agreements[1].count), (CONSTRAINT_FIGURE, 2));
        assert!((agreements[1].ours - 60.0).abs() < 1e-9 && agreements[1].agrees());
    }

    #[test]
    fn a_figure_just_past_the_tolerance_disagrees() {
        for step in [0.0101, -0.0101] {
            let agreements = pooled(&pool_rows(), &signoff(Some(25.0 + step), Some(60.0)), "r.json").unwrap();
            assert!(!agreements[0].agrees() && agreements[1].agrees(), "{step}");
            let agreements = pooled(&pool_rows(), &signoff(Some(25.0), Some(60.0 + step)), "r.json").unwrap();
            assert!(agreements[0].agrees() && !agreements[1].agrees(), "{step}");
        }
        for step in [0.0099, -0.0099] {
            let agreements = pooled(&pool_rows(), &signoff(Some(25.0 + step), Some(60.0 - step)), "r.json").unwrap();
            assert!(agreements.iter().all(Agreement::agrees), "{step}");
        }
    }

    #[test]
    fn swapped_columns_and_a_doubled_error_show() {
        // our value and the kit's swapped: the plain median comes out 24.04 %, not 25 %
        let swapped: Vec<Row> = pool_rows().into_iter().map(|r| Row { own_ps: r.kit_ps, kit_ps: r.own_ps, ..r }).collect();
        assert!(!pooled(&swapped, &signoff(Some(25.0), Some(60.0)), "r.json").unwrap()[0].agrees());
        assert!(!pooled(&pool_rows(), &signoff(Some(50.0), Some(120.0)), "r.json").unwrap().iter().any(Agreement::agrees));
    }

    #[test]
    fn a_missing_figure_or_pool_fails() {
        let message = pooled(&pool_rows(), &signoff(Some(25.0), None), "r.json").unwrap_err().to_string();
        assert!(message.contains(&format!("r.json has no figure {CONSTRAINT_FIGURE}")), "{message}");
        let message = pooled(&pool_rows(), &signoff(None, Some(60.0)), "r.json").unwrap_err().to_string();
        assert!(message.contains(&format!("r.json has no figure {PLAIN_FIGURE}")), "{message}");
        let delays: Vec<Row> = pool_rows().into_iter().take(4).collect();
        let message = pooled(&delays, &signoff(Some(25.0), Some(60.0)), "r.json").unwrap_err().to_string();
        assert!(message.contains("no constraints to pool"), "{message}");
        let mut extracted = signoff(Some(25.0), Some(60.0));
        extracted.figures.insert(EXTRACTED_FIGURE.into(), 5.0);
        assert!(pooled(&pool_rows(), &extracted, "r.json").unwrap_err().to_string().contains("does not say which cells"));
    }

    #[test]
    fn signoff_report_reads_and_garbled_ones_fail() {
        let text = r#"{"version": "1.6c", "verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": 8.55},
                       "inputs": {"build/lib/tt/a.lib": "5f87", "tests/x.patch": "880"}}"#;
        let report = parse_signoff(text, "r.json").unwrap();
        assert_eq!((report.verdict.as_str(), report.figures[PLAIN_FIGURE]), ("PASS", 8.55));
        assert_eq!(report.libraries, vec![("build/lib/tt/a.lib".to_string(), "5f87".to_string())]);
        for (text, says) in [
            (r#"{"verdict": "PASS", "figures": {"#, "r.json: EOF"),
            (r#"{"figures": {}}"#, "r.json: no verdict"),
            (r#"{"verdict": "PASS"}"#, "r.json: no figures"),
            (r#"{"verdict": "PASS", "figures": {"kit_median_error_tt_plain_pct": "8.5"}}"#, "is not a number"),
        ] {
            let message = parse_signoff(text, "r.json").unwrap_err().to_string();
            assert!(message.contains(says), "{message}");
        }
    }

    #[test]
    fn missing_files_fail_by_name() {
        let folder = std::env::temp_dir().join(format!("eptick-report-missing-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("models")).unwrap();
        let message = format!("{:#}", run(&folder, Path::new("cells")).err().unwrap());
        assert!(message.contains("report.json: cannot read"), "{message}");
        std::fs::write(folder.join(REPORT_JSON), r#"{"verdict": "PASS", "figures": {}}"#).unwrap();
        let message = format!("{:#}", run(&folder, Path::new("cells")).err().unwrap());
        assert!(message.contains("reference.tt.csv: cannot read"), "{message}");
        std::fs::remove_dir_all(&folder).ok();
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
