//! The cells the calculator times with, read back from a written Liberty file and the
//! contours.csv and pushouts.csv beside it. Everything is held in seconds and farads; the
//! tables are turned so that a delay table has the input slew on index_1 and the load on
//! index_2, and a constraint table the clock slew on index_1 and the data slew on index_2.

use crate::contour::model::{read_csv, ContourSet, PointKind};
use crate::liberty::parse::{self, Group};
use crate::model::{Contour, Table};
use crate::output::PUSHOUTS_HEADER;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
}

impl Pin {
    /// The load this pin puts on its net for a rising (true) or falling edge.
    pub fn load(&self, rising: bool) -> Option<f64> {
        let edge = if rising { self.rise_capacitance } else { self.fall_capacitance };
        edge.or(self.capacitance)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    /// the pin whose timing group holds the arc
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub tables: Vec<Table>,
}

impl Arc {
    pub fn table(&self, name: &str) -> Option<&Table> {
        self.tables.iter().find(|t| t.name == name)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub pins: BTreeMap<String, Pin>,
    pub arcs: Vec<Arc>,
}

#[derive(Debug, Clone)]
pub struct Library {
    pub source: String,
    pub cells: BTreeMap<String, Cell>,
    /// by (cell, data pin, D edge)
    pub contours: BTreeMap<(String, String, String), ContourSet>,
    pub contour_source: Option<String>,
    /// each flip-flop's pushout at setup by (cell, data pin, D edge), over the clock slew
    /// (index_1) and the data slew (index_2)
    pub pushouts: BTreeMap<(String, String, String), Table>,
    pub pushout_source: PushoutSource,
}

/// Where the pushouts came from. A file that cannot be read fails only the paths that a
/// flip-flop launches, because no other path is charged.
#[derive(Debug, Clone, PartialEq)]
pub enum PushoutSource {
    None,
    Read(String),
    Unreadable { file: String, error: String },
}

impl Library {
    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.cells.get(name).ok_or_else(|| anyhow!("the library {} has no cell {name}", self.source))
    }

    pub fn contour(&self, cell: &str, pin: &str, edge: &str) -> Result<&ContourSet> {
        let key = (cell.to_string(), pin.to_string(), edge.to_string());
        self.contours.get(&key).ok_or_else(|| match &self.contour_source {
            Some(source) => anyhow!("{source} holds no contour of {cell} {pin} for D {edge}"),
            None => anyhow!("no contours are read, so {cell} {pin} has no contour for D {edge}"),
        })
    }

    /// The pushout c of a flip-flop's D edge at setup, bilinear in the clock and data slews
    /// on the grid of pushouts.csv and never extrapolated.
    pub fn pushout(&self, cell: &str, pin: &str, edge: &str, clock_slew: f64, data_slew: f64) -> Result<f64> {
        let source = match &self.pushout_source {
            PushoutSource::Read(file) => file,
            PushoutSource::None => bail!("no pushouts.csv is read, so launching flip-flop {cell} has no pushout to charge"),
            PushoutSource::Unreadable { file, error } => bail!("pushouts {file} cannot be read ({error}), so launching flip-flop {cell} has no pushout to charge"),
        };
        let key = (cell.to_string(), pin.to_string(), edge.to_string());
        let table = self.pushouts.get(&key).ok_or_else(|| anyhow!("{source} holds no pushout of {cell} {pin} for D {edge}"))?;
        crate::table::lookup(table, clock_slew, data_slew)
            .with_context(|| format!("{source}: pushout of {cell} {pin} for D {edge} at clock slew {:.3} ps and data slew {:.3} ps", clock_slew * 1e12, data_slew * 1e12))
    }
}

/// Seconds in one unit of `time_unit : "1ns"`.
pub fn time_unit(text: &str) -> Result<f64> {
    let text = text.trim();
    let split = text.find(|c: char| c.is_ascii_alphabetic()).ok_or_else(|| anyhow!("time_unit {text:?} has no unit"))?;
    let (count, unit) = text.split_at(split);
    let count: f64 = count.trim().parse().map_err(|_| anyhow!("time_unit {text:?} does not start with a number"))?;
    let scale = match unit {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        other => bail!("time_unit {text:?} has the unknown unit {other:?}"),
    };
    Ok(count * scale)
}

/// Farads in one unit of `capacitive_load_unit (1, pf)`.
pub fn capacitance_unit(args: &[String]) -> Result<f64> {
    let [count, unit] = args else { bail!("capacitive_load_unit has {} arguments, not a number and a unit", args.len()) };
    let count = parse::parse_number(count).context("capacitive_load_unit")?;
    let scale = match unit.to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        "nf" => 1e-9,
        other => bail!("capacitive_load_unit has the unknown unit {other:?}"),
    };
    Ok(count * scale)
}

/// The axes of a table template: whether index_1 is the second variable the calculator
/// expects, so the table must be turned.
fn turned(template: &Group, constraint: bool) -> Result<bool> {
    let name = template.name().unwrap_or("");
    let variable = |which: &str| template.simple(which).ok_or_else(|| anyhow!("table template {name} has no {which}"));
    let (first, second) = (variable("variable_1")?, variable("variable_2")?);
    let (slew, other) = if constraint {
        ("related_pin_transition", "constrained_pin_transition")
    } else {
        ("input_net_transition", "total_output_net_capacitance")
    };
    match (first, second) {
        (a, b) if a == slew && b == other => Ok(false),
        (a, b) if a == other && b == slew => Ok(true),
        _ => bail!("table template {name} has variables {first} and {second}, not {slew} and {other}"),
    }
}

fn read_table(group: &Group, templates: &BTreeMap<String, Group>, time: f64, capacitance: f64) -> Result<Table> {
    let constraint = group.kind.ends_with("_constraint");
    let template_name = group.name().ok_or_else(|| anyhow!("{} at line {} names no template", group.kind, group.line))?;
    let template = templates.get(template_name).ok_or_else(|| anyhow!("{} at line {}: no table template {template_name}", group.kind, group.line))?;
    let index = |which: &str| -> Result<Vec<f64>> {
        if group.attr(which).is_some() {
            group.floats(which)
        } else {
            template.floats(which).with_context(|| format!("{} at line {}", group.kind, group.line))
        }
    };
    // a min_pulse_width table runs over the clock slew only
    if template.simple("variable_2").is_none() {
        if template.simple("variable_1") != Some("related_pin_transition") || !constraint {
            bail!("{} at line {}: a one-dimensional table must be a constraint over related_pin_transition", group.kind, group.line);
        }
        let index_1 = index("index_1")?;
        let rows = group.float_rows("values")?;
        let [row] = rows.as_slice() else { bail!("{} at line {}: a one-dimensional table has one values row", group.kind, group.line) };
        if row.len() != index_1.len() {
            bail!("{} at line {}: {} values for {} index_1 points", group.kind, group.line, row.len(), index_1.len());
        }
        return Ok(Table {
            name: group.kind.clone(),
            index_1: index_1.iter().map(|v| v * time).collect(),
            index_2: Vec::new(),
            values: row.iter().map(|v| vec![v * time]).collect(),
        });
    }
    let (mut index_1, mut index_2) = (index("index_1")?, index("index_2")?);
    let mut values = group.float_rows("values")?;

    let turn = turned(template, constraint).with_context(|| format!("{} at line {}", group.kind, group.line))?;
    if turn {
        std::mem::swap(&mut index_1, &mut index_2);
        if values.iter().any(|row| row.len() != index_1.len()) {
            bail!("{} at line {}: a values row does not match its index", group.kind, group.line);
        }
        values = (0..index_1.len()).map(|i| values.iter().map(|row| row[i]).collect()).collect();
    }
    let second = if constraint { time } else { capacitance };
    Ok(Table {
        name: group.kind.clone(),
        index_1: index_1.iter().map(|v| v * time).collect(),
        index_2: index_2.iter().map(|v| v * second).collect(),
        values: values.iter().map(|row| row.iter().map(|v| v * time).collect()).collect(),
    })
}

const TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

fn read_cell(cell: &Group, templates: &BTreeMap<String, Group>, time: f64, capacitance: f64) -> Result<Cell> {
    let name = cell.name().ok_or_else(|| anyhow!("the cell at line {} has no name", cell.line))?.to_string();
    let mut pins = BTreeMap::new();
    let mut arcs = Vec::new();
    for pin in cell.groups_of("pin") {
        let pin_name = pin.name().ok_or_else(|| anyhow!("cell {name}: the pin at line {} has no name", pin.line))?.to_string();
        let optional = |attr: &str| -> Result<Option<f64>> {
            match pin.attr(attr) {
                None => Ok(None),
                Some(_) => Ok(Some(pin.number(attr).with_context(|| format!("cell {name}, pin {pin_name}"))? * capacitance)),
            }
        };
        let direction = pin.simple("direction").ok_or_else(|| anyhow!("cell {name}, pin {pin_name}: no direction"))?.to_string();
        pins.insert(
            pin_name.clone(),
            Pin {
                name: pin_name.clone(),
                direction,
                function: pin.simple("function").map(str::to_string),
                capacitance: optional("capacitance")?,
                rise_capacitance: optional("rise_capacitance")?,
                fall_capacitance: optional("fall_capacitance")?,
            },
        );
        for timing in pin.groups_of("timing") {
            let context = || format!("cell {name}, pin {pin_name}, timing at line {}", timing.line);
            let related_pin = timing.simple("related_pin").ok_or_else(|| anyhow!("{}: no related_pin", context()))?.to_string();
            let timing_type = timing.simple("timing_type").unwrap_or("combinational").to_string();
            let tables = timing
                .groups
                .iter()
                .filter(|g| TABLES.contains(&g.kind.as_str()))
                .map(|g| read_table(g, templates, time, capacitance))
                .collect::<Result<Vec<_>>>()
                .with_context(context)?;
            arcs.push(Arc { pin: pin_name.clone(), related_pin, timing_type, timing_sense: timing.simple("timing_sense").map(str::to_string), tables });
        }
    }
    Ok(Cell { name, pins, arcs })
}

/// The cells of a Liberty text.
pub fn parse_library(text: &str, file: &str) -> Result<Library> {
    let top = parse::parse(text, file)?;
    if top.kind != "library" {
        bail!("{file}: the file holds a {} group, not a library", top.kind);
    }
    let time = time_unit(top.simple("time_unit").ok_or_else(|| anyhow!("{file}: the library states no time_unit"))?).with_context(|| file.to_string())?;
    let capacitance = capacitance_unit(top.complex("capacitive_load_unit").ok_or_else(|| anyhow!("{file}: the library states no capacitive_load_unit"))?)
        .with_context(|| file.to_string())?;
    let templates: BTreeMap<String, Group> =
        top.groups_of("lu_table_template").filter_map(|g| g.name().map(|n| (n.to_string(), g.clone()))).collect();

    let mut cells = BTreeMap::new();
    for group in top.groups_of("cell") {
        let cell = read_cell(group, &templates, time, capacitance).with_context(|| file.to_string())?;
        cells.insert(cell.name.clone(), cell);
    }
    Ok(Library {
        source: file.to_string(),
        cells,
        contours: BTreeMap::new(),
        contour_source: None,
        pushouts: BTreeMap::new(),
        pushout_source: PushoutSource::None,
    })
}

pub fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("library {}: cannot read", path.display()))?;
    parse_library(&text, &path.display().to_string())
}

impl Library {
    /// Contours from the text of contours.csv: the visited points of each slew pair, in file
    /// order, rebuilt into one contour set for each cell, data pin and D edge.
    pub fn add_contours(&mut self, text: &str, source: &str) -> Result<()> {
        let rows = read_csv(text).with_context(|| source.to_string())?;
        let mut grouped: BTreeMap<(String, String, String), Vec<Contour>> = BTreeMap::new();
        for row in rows.into_iter().filter(|r| r.kind == PointKind::Visited) {
            let cell = self.cells.get(&row.cell).ok_or_else(|| anyhow!("{source}: contours of {}, which the library {} lacks", row.cell, self.source))?;
            let clock = cell
                .arcs
                .iter()
                .find(|a| a.pin == row.pin && a.timing_type.starts_with("setup_"))
                .ok_or_else(|| anyhow!("{source}: contours of {} {}, which has no setup arc in {}", row.cell, row.pin, self.source))?
                .related_pin
                .clone();
            let contours = grouped.entry((row.cell.clone(), row.pin.clone(), row.edge.clone())).or_default();
            let same = contours.last().is_some_and(|c: &Contour| c.clock_slew == row.clock_slew && c.data_slew == row.data_slew);
            if !same {
                if contours.iter().any(|c| c.clock_slew == row.clock_slew && c.data_slew == row.data_slew) {
                    bail!("{source}: the points of {} {} {} at ({:.4} ps, {:.4} ps) are not together", row.cell, row.pin, row.edge, row.clock_slew * 1e12, row.data_slew * 1e12);
                }
                contours.push(Contour {
                    cell: row.cell.clone(),
                    related_pin: clock,
                    pin: row.pin.clone(),
                    edge: row.edge.clone(),
                    clock_slew: row.clock_slew,
                    data_slew: row.data_slew,
                    tcq0: 0.0,
                    criterion: 0.0,
                    points: Vec::new(),
                });
            }
            contours.last_mut().expect("pushed above").points.push((row.setup, row.hold));
        }
        for (key, contours) in grouped {
            let set = ContourSet::new(contours).with_context(|| source.to_string())?;
            self.contours.insert(key, set);
        }
        self.contour_source = Some(source.to_string());
        Ok(())
    }

    pub fn read_contours(&mut self, path: &Path) -> Result<()> {
        let text = std::fs::read_to_string(path).with_context(|| format!("contours {}: cannot read", path.display()))?;
        self.add_contours(&text, &path.display().to_string())
    }

    /// Pushouts from the text of pushouts.csv, one full grid of clock and data slews for each
    /// D edge of every flip-flop in it.
    pub fn add_pushouts(&mut self, text: &str, source: &str) -> Result<()> {
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));
        match lines.next() {
            Some((_, header)) if header == PUSHOUTS_HEADER => {}
            Some((_, header)) => bail!("{source}: line 1: the header reads {header:?}, not {PUSHOUTS_HEADER:?}"),
            None => bail!("{source}: the file is empty"),
        }

        // rows, by cell, pin and edge
        let columns: Vec<&str> = PUSHOUTS_HEADER.split(',').collect();
        let mut grouped: BTreeMap<(String, String, String), Vec<(f64, f64, f64)>> = BTreeMap::new();
        for (line, row) in lines {
            let fields: Vec<&str> = row.split(',').collect();
            if fields.len() != columns.len() {
                bail!("{source}: line {line}: has {} fields, not {}", fields.len(), columns.len());
            }
            let (cell, pin, edge) = (fields[0], fields[1], fields[2]);
            if edge != "rise" && edge != "fall" {
                bail!("{source}: line {line}: edge {edge:?} is neither rise nor fall");
            }
            let number = |column: usize| -> Result<f64> {
                match fields[column].trim().parse::<f64>() {
                    Ok(value) if value.is_finite() => Ok(value * 1e-12),
                    _ => bail!("{source}: line {line}: {} is {:?}, not a number", columns[column], fields[column]),
                }
            };
            let (clock, data, pushout) = (number(3)?, number(4)?, number(5)?);
            if clock <= 0.0 || data <= 0.0 {
                bail!("{source}: line {line}: a slew must be positive");
            }
            let found = self.cells.get(cell).ok_or_else(|| anyhow!("{source}: line {line}: pushouts of {cell}, which the library {} lacks", self.source))?;
            if !found.arcs.iter().any(|a| a.pin == pin && a.timing_type == "setup_rising") {
                bail!("{source}: line {line}: pushouts of {cell} {pin}, which has no setup_rising arc in {}", self.source);
            }
            grouped.entry((cell.to_string(), pin.to_string(), edge.to_string())).or_default().push((clock, data, pushout));
        }

        // each edge a full grid
        for ((cell, pin, _), _) in grouped.iter() {
            for edge in ["rise", "fall"] {
                if !grouped.contains_key(&(cell.clone(), pin.clone(), edge.to_string())) {
                    bail!("{source}: {cell} {pin} has pushouts for one D edge and none for D {edge}");
                }
            }
        }
        for ((cell, pin, edge), rows) in grouped {
            let distinct = |values: Vec<f64>| {
                let mut values = values;
                values.sort_by(f64::total_cmp);
                values.dedup();
                values
            };
            let clocks = distinct(rows.iter().map(|r| r.0).collect());
            let datas = distinct(rows.iter().map(|r| r.1).collect());
            let mut values = vec![vec![None; datas.len()]; clocks.len()];
            for &(clock, data, pushout) in &rows {
                let i = clocks.iter().position(|&c| c == clock).expect("taken from the rows");
                let j = datas.iter().position(|&d| d == data).expect("taken from the rows");
                if values[i][j].replace(pushout).is_some() {
                    bail!("{source}: {cell} {pin} D {edge} has two rows at ({:.4} ps, {:.4} ps)", clock * 1e12, data * 1e12);
                }
            }
            let mut grid = Vec::with_capacity(clocks.len());
            for (i, row) in values.into_iter().enumerate() {
                let mut full = Vec::with_capacity(datas.len());
                for (j, value) in row.into_iter().enumerate() {
                    let value = value.ok_or_else(|| {
                        anyhow!("{source}: {cell} {pin} D {edge} has an incomplete grid, with no row at ({:.4} ps, {:.4} ps)", clocks[i] * 1e12, datas[j] * 1e12)
                    })?;
                    full.push(value);
                }
                grid.push(full);
            }
            let table = Table { name: "pushout".into(), index_1: clocks, index_2: datas, values: grid };
            self.pushouts.insert((cell, pin, edge), table);
        }
        self.pushout_source = PushoutSource::Read(source.to_string());
        Ok(())
    }

    /// Pushouts from a file. A file that cannot be read is kept as such, and fails a path only
    /// when a flip-flop launches it; a garbled one fails here.
    pub fn read_pushouts(&mut self, path: &Path) -> Result<()> {
        let file = path.display().to_string();
        match std::fs::read_to_string(path) {
            Ok(text) => self.add_pushouts(&text, &file),
            Err(error) => {
                self.pushout_source = PushoutSource::Unreadable { file, error: error.to_string() };
                Ok(())
            }
        }
    }

    /// A written library with the contours.csv and pushouts.csv that go with it.
    pub fn load(lib: &Path, contours: &Path, pushouts: &Path) -> Result<Library> {
        let mut library = read_library(lib)?;
        library.read_contours(contours)?;
        library.read_pushouts(pushouts)?;
        Ok(library)
    }

    /// The tables alone: a flip-flop path then has neither a contour to pick from nor a
    /// pushout to charge.
    pub fn load_without_contours(lib: &Path) -> Result<Library> {
        read_library(lib)
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;

    /// A small library in the writer's layout, with units of 1ns and 1pf. The inverter's
    /// tables have corners that all differ; the flip-flop's constraint template is turned,
    /// with the data slew first, to show that the reader turns it back.
    pub const LIBRARY: &str = r#"
library (demo) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template (delay_2x2) {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (delay_3x3) {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template (constraint_2x2) {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (pulse_2) {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
    }
    lu_table_template (turned_2x2) {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (inv) {
        pin (A) { direction : input; capacitance : 0.002; rise_capacitance : 0.0021; fall_capacitance : 0.0019; }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise (delay_3x3) { index_1 ("0.01, 0.1, 0.4"); index_2 ("0.001, 0.005, 0.02"); values ("0.020, 0.040, 0.090", "0.030, 0.056, 0.120", "0.060, 0.095, 0.170"); }
                cell_fall (delay_3x3) { index_1 ("0.01, 0.1, 0.4"); index_2 ("0.001, 0.005, 0.02"); values ("0.010, 0.026, 0.060", "0.018, 0.036, 0.075", "0.040, 0.062, 0.110"); }
                rise_transition (delay_3x3) { index_1 ("0.01, 0.1, 0.4"); index_2 ("0.001, 0.005, 0.02"); values ("0.012, 0.044, 0.140", "0.020, 0.060, 0.160", "0.050, 0.090, 0.200"); }
                fall_transition (delay_3x3) { index_1 ("0.01, 0.1, 0.4"); index_2 ("0.001, 0.005, 0.02"); values ("0.008, 0.028, 0.090", "0.014, 0.040, 0.110", "0.035, 0.070, 0.150"); }
            }
        }
    }
    cell (buf) {
        pin (A) { direction : input; capacitance : 0.001; }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.030, 0.050", "0.040, 0.066"); }
                cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.032, 0.048", "0.042, 0.062"); }
                rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.012, 0.044", "0.020, 0.060"); }
                fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.008, 0.028", "0.014, 0.040"); }
            }
        }
    }
    cell (nand) {
        pin (A) { direction : input; capacitance : 0.0015; }
        pin (B) { direction : input; capacitance : 0.0016; }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.030, 0.050", "0.040, 0.066"); }
                cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.032, 0.048", "0.042, 0.062"); }
                rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.012, 0.044", "0.020, 0.060"); }
                fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.008, 0.028", "0.014, 0.040"); }
            }
        }
    }
    cell (dff) {
        ff (IQ, IQ_N) { clocked_on : "CLK"; next_state : "D"; }
        pin (CLK) {
            direction : input; capacitance : 0.0013; clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (pulse_2) { index_1 ("0.01, 0.1"); values ("0.100, 0.170"); }
                fall_constraint (pulse_2) { index_1 ("0.01, 0.1"); values ("0.130, 0.180"); }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.001; rise_capacitance : 0.0011; fall_capacitance : 0.0009;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.040, 0.060", "0.050, 0.080"); }
                fall_constraint (turned_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.090, 0.100", "0.110, 0.130"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("-0.020, -0.030", "-0.010, -0.024"); }
                fall_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("-0.030, -0.050", "-0.020, -0.044"); }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.160, 0.180", "0.170, 0.196"); }
                cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.140, 0.156", "0.150, 0.168"); }
                rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.014, 0.046", "0.022, 0.062"); }
                fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.010, 0.030", "0.016, 0.042"); }
            }
        }
    }
    cell (dlat) {
        latch (IQ, IQ_N) { enable : "GATE"; data_in : "D"; }
        pin (D) {
            direction : input;
            capacitance : 0.0013;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.150, 0.160", "0.155, 0.170"); }
                fall_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("0.040, 0.050", "0.045, 0.060"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("-0.140, -0.150", "-0.135, -0.148"); }
                fall_constraint (constraint_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("-0.030, -0.040", "-0.028, -0.036"); }
            }
        }
        pin (GATE) {
            direction : input; capacitance : 0.0013; clock : true;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint (pulse_2) { index_1 ("0.01, 0.1"); values ("0.120, 0.175"); }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.220, 0.240", "0.232, 0.258"); }
                cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.140, 0.156", "0.150, 0.170"); }
                rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.014, 0.046", "0.022, 0.062"); }
                fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.010, 0.030", "0.016, 0.042"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.190, 0.210", "0.200, 0.226"); }
                cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.150, 0.166", "0.160, 0.178"); }
                rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.014, 0.046", "0.022, 0.062"); }
                fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.010, 0.030", "0.016, 0.042"); }
            }
        }
    }
}
"#;

    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-15)
    }

    #[test]
    fn units_become_seconds_and_farads() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let inv = library.cell("inv").unwrap();
        assert!(near(inv.pins["A"].load(true).unwrap(), 2.1 * FF));
        assert!(near(inv.pins["A"].load(false).unwrap(), 1.9 * FF));
        assert!(near(library.cell("buf").unwrap().pins["A"].load(true).unwrap(), 1.0 * FF));
        let rise = inv.arcs[0].table("cell_rise").unwrap();
        assert!(near(rise.index_1[1], 100.0 * PS) && near(rise.index_2[1], 5.0 * FF) && near(rise.values[1][0], 30.0 * PS));
        assert!(near(time_unit("1ps").unwrap(), 1e-12) && near(time_unit("10ns").unwrap(), 1e-8));
    }

    #[test]
    fn a_turned_constraint_table_is_turned_back() {
        let library = parse_library(LIBRARY, "demo.lib").unwrap();
        let setup = library.cell("dff").unwrap().arcs.iter().find(|a| a.timing_type == "setup_rising").unwrap();
        // written with the data slew first, so (clock 100 ps, data 10 ps) is 100 ps and (clock 10, data 100) is 110
        let fall = setup.table("fall_constraint").unwrap();
        assert!(near(fall.values[1][0], 100.0 * PS) && near(fall.values[0][1], 110.0 * PS), "{:?}", fall.values);
    }

    #[test]
    fn garbled_and_missing_parts_fail() {
        for (text, says) in [
            (LIBRARY.replace("time_unit : \"1ns\";", ""), "no time_unit"),
            (LIBRARY.replace("\"1ns\"", "\"1parsec\""), "unknown unit"),
            (LIBRARY.replace("(1.0, \"pf\")", "(1.0, \"kg\")"), "unknown unit"),
            (LIBRARY.replace("cell_rise (delay_3x3)", "cell_rise (delay_9x9)"), "no table template delay_9x9"),
            (LIBRARY.replace("\"0.020, 0.040,", "\"0.020, x,"), "`x` is not a number"),
            (LIBRARY.replace("variable_2 : \"total_output_net_capacitance\";", "variable_2 : \"output_pin_transition\";"), "not input_net_transition"),
            (LIBRARY.trim_end().trim_end_matches('}').to_string(), "closing brace"),
        ] {
            let error = format!("{:#}", parse_library(&text, "demo.lib").unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
        let error = format!("{:#}", read_library(Path::new("tests/cases/paths/nokit.lib")).unwrap_err());
        assert!(error.contains("cannot read"), "{error}");
    }

    /// Pushouts of dff D over clock slews 10, 100, 400 ps and data slews 10, 50, 200 ps, with
    /// no two values alike.
    pub const PUSHOUTS: &str = "cell,pin,edge,clock_slew_ps,data_slew_ps,pushout_ps
dff,D,rise,10.0000,10.0000,7.0000
dff,D,rise,10.0000,50.0000,7.5000
dff,D,rise,10.0000,200.0000,9.0000
dff,D,rise,100.0000,10.0000,8.0000
dff,D,rise,100.0000,50.0000,8.8000
dff,D,rise,100.0000,200.0000,10.4000
dff,D,rise,400.0000,10.0000,11.0000
dff,D,rise,400.0000,50.0000,12.0000
dff,D,rise,400.0000,200.0000,15.0000
dff,D,fall,10.0000,10.0000,6.0000
dff,D,fall,10.0000,50.0000,6.2000
dff,D,fall,10.0000,200.0000,6.9000
dff,D,fall,100.0000,10.0000,6.5000
dff,D,fall,100.0000,50.0000,7.1000
dff,D,fall,100.0000,200.0000,7.7000
dff,D,fall,400.0000,10.0000,9.1000
dff,D,fall,400.0000,50.0000,9.4000
dff,D,fall,400.0000,200.0000,10.6000
";

    fn with_pushouts(text: &str) -> Result<Library> {
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        library.add_pushouts(text, "pushouts.csv")?;
        Ok(library)
    }

    #[test]
    fn pushouts_interpolate_on_their_grid() {
        let library = with_pushouts(PUSHOUTS).unwrap();
        let rise = |clock: f64, data: f64| library.pushout("dff", "D", "rise", clock * PS, data * PS).unwrap();
        // first intervals, clock 55 ps (0.5) and data 30 ps (0.5): rows 7.25 and 8.4, so 7.825 ps
        assert!(near(rise(55.0, 30.0), 7.825 * PS), "{:e}", rise(55.0, 30.0));
        // last intervals, clock 325 ps (0.75) and data 162.5 ps (0.75): rows 10.0 and 14.25, so 13.1875 ps
        assert!(near(rise(325.0, 162.5), 13.1875 * PS), "{:e}", rise(325.0, 162.5));
        // on grid points, unchanged
        assert!(near(rise(400.0, 200.0), 15.0 * PS) && near(rise(10.0, 10.0), 7.0 * PS));
        assert!(near(library.pushout("dff", "D", "fall", 100.0 * PS, 50.0 * PS).unwrap(), 7.1 * PS));
        // the fall grid, off both axes: clock 250 ps (0.5), data 20 ps (0.25): rows 6.65 and 9.175, so 7.9125 ps
        assert!(near(library.pushout("dff", "D", "fall", 250.0 * PS, 20.0 * PS).unwrap(), 7.9125 * PS));
    }

    #[test]
    fn a_slew_just_off_the_pushout_grid_fails() {
        let library = with_pushouts(PUSHOUTS).unwrap();
        for (clock, data, says) in [
            (400.0 * (1.0 + 1e-6), 50.0, "index_1"),
            (100.0, 200.0 * (1.0 + 1e-6), "index_2"),
            (10.0 * (1.0 - 1e-6), 50.0, "index_1"),
            (100.0, 10.0 * (1.0 - 1e-6), "index_2"),
        ] {
            let error = format!("{:#}", library.pushout("dff", "D", "rise", clock * PS, data * PS).unwrap_err());
            assert!(error.contains(says) && error.contains("not extrapolated") && error.contains("pushout of dff D for D rise"), "{error}");
        }
        let error = format!("{:#}", library.pushout("dff", "Q", "rise", 10.0 * PS, 10.0 * PS).unwrap_err());
        assert!(error.contains("holds no pushout of dff Q"), "{error}");
    }

    #[test]
    fn garbled_pushouts_fail() {
        let last_rise = "dff,D,rise,400.0000,200.0000,15.0000\n";
        for (text, says) in [
            (String::new(), "empty"),
            (PUSHOUTS.replace("pushout_ps", "c_ps"), "the header reads"),
            (PUSHOUTS.replace("7.5000", "7.5x"), "pushout_ps is \"7.5x\", not a number"),
            (PUSHOUTS.replace("dff,D,rise,100.0000,50", "dff,D,rise,1e0x,50"), "clock_slew_ps is"),
            (PUSHOUTS.replace("dff,D,rise,100.0000,50.0000,8.8000", "dff,D,rise,100.0000,50.0000"), "has 5 fields, not 6"),
            (PUSHOUTS.replace("7.5000", "NaN"), "not a number"),
            (PUSHOUTS.replace("dff,D,rise,10.0000,50.0000", "dff,D,rose,10.0000,50.0000"), "neither rise nor fall"),
            (PUSHOUTS.replace("dff,D,rise,10.0000,10.0000", "dff,D,rise,0.0000,10.0000"), "positive"),
            (PUSHOUTS.replace(last_rise, ""), "incomplete grid, with no row at (400.0000 ps, 200.0000 ps)"),
            (PUSHOUTS.replace(last_rise, &format!("{last_rise}{last_rise}")), "two rows at (400.0000 ps, 200.0000 ps)"),
            (PUSHOUTS.lines().filter(|l| !l.contains(",fall,")).map(|l| format!("{l}\n")).collect(), "none for D fall"),
            (format!("{PUSHOUTS}nokit_dff,D,rise,10.0000,10.0000,7.0000\n"), "nokit_dff, which the library"),
            (format!("{PUSHOUTS}dlat,D,rise,10.0000,10.0000,7.0000\n"), "no setup_rising arc"),
        ] {
            let error = format!("{:#}", with_pushouts(&text).unwrap_err());
            assert!(error.contains(says) && error.starts_with("pushouts.csv"), "{says:?} not in {error}");
        }
    }

    #[test]
    fn missing_pushouts_fail_only_a_flip_flop_launch() {
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        let error = format!("{:#}", library.pushout("dff", "D", "rise", 10.0 * PS, 10.0 * PS).unwrap_err());
        assert!(error.contains("no pushouts.csv is read"), "{error}");
        library.read_pushouts(Path::new("tests/cases/paths/nokit_pushouts.csv")).unwrap();
        let error = format!("{:#}", library.pushout("dff", "D", "rise", 10.0 * PS, 10.0 * PS).unwrap_err());
        assert!(error.contains("nokit_pushouts.csv cannot be read"), "{error}");
    }

    const CSV: &str = "cell,pin,edge,clock_slew_ps,data_slew_ps,setup_ps,hold_ps,kind
dff,D,rise,10.0000,10.0000,40.0000,160.0000,visited
dff,D,rise,10.0000,10.0000,45.0000,100.0000,interpolated
dff,D,rise,10.0000,10.0000,60.0000,40.0000,visited
dff,D,rise,10.0000,10.0000,120.0000,-20.0000,visited
dff,D,rise,10.0000,30.0000,50.0000,170.0000,visited
dff,D,rise,10.0000,30.0000,70.0000,50.0000,visited
dff,D,rise,10.0000,30.0000,130.0000,-10.0000,visited
";

    #[test]
    fn contours_read_from_their_visited_points() {
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        library.add_contours(CSV, "demo.csv").unwrap();
        let set = library.contour("dff", "D", "rise").unwrap();
        // the setup end, halfway between the two data slews: (45, 165) ps
        let (setup, hold) = set.lookup(10.0 * PS, 20.0 * PS, 0.0).unwrap();
        assert!(near(setup, 45.0 * PS) && near(hold, 165.0 * PS), "{setup:e} {hold:e}");
        assert!(library.contour("dff", "D", "fall").is_err());
        assert!(set.lookup(10.0 * PS, 31.0 * PS, 0.5).is_err());

        let error = format!("{:#}", library.add_contours(&CSV.replace("dff,D,rise,10.0000,30", "nokit,D,rise,10.0000,30"), "bad.csv").unwrap_err());
        assert!(error.contains("lacks"), "{error}");
        let error = format!("{:#}", library.add_contours(&CSV.replace("130.0000", "1x0"), "bad.csv").unwrap_err());
        assert!(error.contains("not a number"), "{error}");
    }
}
