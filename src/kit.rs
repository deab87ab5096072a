//! What the kit's own files say: the Liberty header's conditions, the shape and index ranges
//! of one cell's tables, a cell's area from the LEF and where the kit keeps its files. The
//! shipped delay tables themselves are read only for the ring comparison, and never reach a
//! library we write.

use crate::liberty::parse::{self, parse_number, Group, Value};
use crate::model::{ArcShape, Conditions, DriverWaveform, KitRanges, PinCapacitance, Table, Units};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Display;
use std::path::{Path, PathBuf};

const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

#[derive(Debug, Clone, PartialEq)]
pub struct KitPaths {
    pub lib: PathBuf,
    pub lef: PathBuf,
    pub spice: PathBuf,
    pub models: PathBuf,
}

pub fn kit_paths(pdk_root: &Path, pdk: &str, library: &str, corner: &str) -> Result<KitPaths> {
    let pdk_dir = pdk_root.join(pdk);
    if !pdk_dir.is_dir() {
        bail!("no PDK {pdk} under {}", pdk_root.display());
    }
    let refs = pdk_dir.join("libs.ref");
    let library_dir = refs.join(library);
    if !library_dir.is_dir() {
        bail!("no library {library} in {pdk}: {} does not exist", library_dir.display());
    }

    // The combined model file is named for the process, which leads the library name
    // (sky130 in sky130_fd_sc_hd), not for the PDK variant.
    let process = library.split('_').next().unwrap_or(library);

    let paths = KitPaths {
        lib: library_dir.join("lib").join(format!("{library}__{corner}.lib")),
        lef: library_dir.join("lef").join(format!("{library}.lef")),
        spice: library_dir.join("spice").join(format!("{library}.spice")),
        models: pdk_dir.join("libs.tech").join("combined").join(format!("{process}.lib.spice")),
    };
    let corner_lib = format!("Liberty for corner {corner}");
    for (what, path) in [(corner_lib.as_str(), &paths.lib), ("LEF", &paths.lef), ("netlist", &paths.spice), ("models", &paths.models)] {
        if !path.is_file() {
            bail!("{library}: {what} not found, {} does not exist", path.display());
        }
    }
    Ok(paths)
}

// header

struct Header<'a> {
    group: &'a Group,
    file: &'a str,
}

impl Header<'_> {
    fn missing(&self, name: &str) -> anyhow::Error {
        anyhow!("{}: attribute {name} is missing from the library header", self.file)
    }

    fn bad(&self, name: &str, reason: impl Display) -> anyhow::Error {
        anyhow!("{}: attribute {name}: {reason:#}", self.file)
    }

    fn text(&self, name: &str) -> Result<&str> {
        match self.group.attr(name) {
            Some(Value::Simple(text)) => Ok(text),
            Some(Value::Complex(_)) => Err(self.bad(name, "written as a list where `name : value` was expected")),
            None => Err(self.missing(name)),
        }
    }

    fn number(&self, name: &str) -> Result<f64> {
        parse_number(self.text(name)?).map_err(|e| self.bad(name, e))
    }

    /// A unit such as "1ns", with its scale to the SI unit `base`.
    fn unit(&self, name: &str, base: &str) -> Result<(String, f64)> {
        let text = self.text(name)?;
        let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
        let (count, unit) = text.split_at(split);
        let count = parse_number(count).map_err(|_| self.bad(name, format!("`{text}` does not start with a number")))?;
        let scale = prefix_scale(unit, base).ok_or_else(|| self.bad(name, format!("`{text}` is not a unit of {base}")))?;
        Ok((text.to_string(), si(count, scale)))
    }

    fn units(&self) -> Result<Units> {
        let (time_unit, time_s) = self.unit("time_unit", "s")?;
        let (voltage_unit, voltage_v) = self.unit("voltage_unit", "V")?;
        let (current_unit, current_a) = self.unit("current_unit", "A")?;
        let (leakage_power_unit, leakage_power_w) = self.unit("leakage_power_unit", "W")?;
        let (pulling_resistance_unit, pulling_resistance_ohm) = self.unit("pulling_resistance_unit", "ohm")?;

        // capacitive_load_unit (1.0, "pf")
        let name = "capacitive_load_unit";
        let args = match self.group.attr(name) {
            Some(Value::Complex(args)) => args,
            Some(Value::Simple(_)) => return Err(self.bad(name, "expected a list such as (1.0, \"pf\")")),
            None => return Err(self.missing(name)),
        };
        let [count, unit] = args.as_slice() else {
            return Err(self.bad(name, format!("expected two values, found {}", args.len())));
        };
        let count = parse_number(count).map_err(|e| self.bad(name, e))?;
        let scale = prefix_scale(unit, "f").ok_or_else(|| self.bad(name, format!("`{unit}` is not a unit of capacitance")))?;

        Ok(Units {
            time_unit,
            time_s,
            voltage_unit,
            voltage_v,
            current_unit,
            current_a,
            leakage_power_unit,
            leakage_power_w,
            pulling_resistance_unit,
            pulling_resistance_ohm,
            capacitive_load_unit: (count, unit.clone()),
            capacitance_f: si(count, scale),
        })
    }

    /// The operating_conditions group the library runs at, which must agree with nom_*.
    fn operating_conditions(&self, nom_voltage: f64, nom_temperature: f64) -> Result<String> {
        let name = "operating_conditions";
        let all: Vec<&Group> = self.group.groups_of(name).collect();
        let chosen = match (all.as_slice(), self.group.simple("default_operating_conditions")) {
            ([], _) => return Err(self.missing(name)),
            ([only], _) => *only,
            (_, Some(default)) => *all
                .iter()
                .find(|g| g.name() == Some(default))
                .ok_or_else(|| self.bad("default_operating_conditions", format!("no operating_conditions group is named {default}")))?,
            (_, None) => return Err(self.bad(name, "several groups and no default_operating_conditions to choose one")),
        };
        let label = chosen.name().ok_or_else(|| self.bad(name, "the group has no name"))?;

        for (attribute, nominal, nominal_name) in [("voltage", nom_voltage, "nom_voltage"), ("temperature", nom_temperature, "nom_temperature")] {
            let value = chosen.number(attribute).map_err(|e| self.bad(&format!("{attribute} of operating_conditions {label}"), e))?;
            if !close(value, nominal) {
                bail!("{}: operating_conditions {label} has {attribute} {value} but {nominal_name} is {nominal}", self.file);
            }
        }
        Ok(label.to_string())
    }

    fn driver_waveform(&self, time_s: f64) -> Result<DriverWaveform> {
        let kind = "normalized_driver_waveform";
        let all: Vec<&Group> = self.group.groups_of(kind).collect();
        let waveform = match all.as_slice() {
            [] => return Err(self.missing(kind)),
            [only] => *only,
            _ => return Err(self.bad(kind, format!("{} groups where one was expected", all.len()))),
        };
        let part = |name: &str| format!("{name} of {kind}");

        let name = match waveform.attr("driver_waveform_name") {
            Some(Value::Simple(name)) => name.clone(),
            _ => return Err(self.missing(&part("driver_waveform_name"))),
        };
        let template = waveform.name().ok_or_else(|| self.bad(kind, "the group names no template"))?;
        let variables = template_variables(self.group, template).map_err(|e| self.bad(kind, e))?;
        if variables != ["input_net_transition", "normalized_voltage"] {
            return Err(self.bad(kind, format!("template {template} has axes {variables:?}, expected input_net_transition and normalized_voltage")));
        }

        let slews = waveform.floats("index_1").map_err(|e| self.bad(&part("index_1"), e))?;
        let voltages = waveform.floats("index_2").map_err(|e| self.bad(&part("index_2"), e))?;
        let times = waveform.float_rows("values").map_err(|e| self.bad(&part("values"), e))?;
        if times.len() != slews.len() || times.iter().any(|row| row.len() != voltages.len()) {
            return Err(self.bad(&part("values"), format!("expected {} rows of {} times", slews.len(), voltages.len())));
        }

        Ok(DriverWaveform {
            name,
            slews: slews.iter().map(|&s| si(s, time_s)).collect(),
            voltages,
            times: times.iter().map(|row| row.iter().map(|&t| si(t, time_s)).collect()).collect(),
        })
    }
}

fn prefix_scale(unit: &str, base: &str) -> Option<f64> {
    if unit.len() < base.len() || !unit[unit.len() - base.len()..].eq_ignore_ascii_case(base) {
        return None;
    }
    match &unit[..unit.len() - base.len()] {
        "" => Some(1.0),
        "k" => Some(1e3),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    }
}

/// A value in library units taken to SI. Small scales divide by their reciprocal where that
/// is a whole number, since 1.5 / 1e9 rounds to 1.5e-9 where 1.5 * 1e-9 does not.
fn si(value: f64, scale: f64) -> f64 {
    let reciprocal = (1.0 / scale).round();
    if scale < 1.0 && close(reciprocal * scale, 1.0) {
        value / reciprocal
    } else {
        value * scale
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

/// variable_1, variable_2 ... of an lu_table_template in the header.
fn template_variables(header: &Group, template: &str) -> Result<Vec<String>> {
    let group = header
        .group("lu_table_template", template)
        .ok_or_else(|| anyhow!("the header has no lu_table_template {template}"))?;
    Ok((1..).map_while(|n| group.simple(&format!("variable_{n}")).map(str::to_string)).collect())
}

fn library_header(lib: &Path) -> Result<(Group, String)> {
    let header = parse::read_header(lib)?;
    let file = lib.display().to_string();
    if header.kind != "library" {
        bail!("{file}: the file opens with a {} group, not a library", header.kind);
    }
    Ok((header, file))
}

pub fn read_conditions(lib: &Path) -> Result<Conditions> {
    let (group, file) = library_header(lib)?;
    let header = Header { group: &group, file: &file };
    let library = group.name().ok_or_else(|| anyhow!("{file}: the library group has no name"))?.to_string();

    let units = header.units()?;
    let nom_voltage = header.number("nom_voltage")?;
    let nom_temperature = header.number("nom_temperature")?;
    let nom_process = header.number("nom_process")?;
    let operating_conditions = header.operating_conditions(nom_voltage, nom_temperature)?;
    let nom_voltage = si(nom_voltage, units.voltage_v);
    let driver_waveform = header.driver_waveform(units.time_s)?;
    let default_max_transition = si(header.number("default_max_transition")?, units.time_s);

    Ok(Conditions {
        library,
        source: file.clone(),
        nom_voltage,
        nom_temperature,
        nom_process,
        operating_conditions,
        input_threshold_pct_rise: header.number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: header.number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: header.number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: header.number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: header.number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: header.number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: header.number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: header.number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: header.number("slew_derate_from_library")?,
        driver_waveform,
        default_max_transition,
        units,
    })
}

// cells

/// The cell's pins. Bus and bundle groups would hide pins from this reader, so they are refused.
fn cell_pins<'a>(cell: &'a Group, file: &str) -> Result<Vec<&'a Group>> {
    let name = cell.name().unwrap_or("");
    if let Some(group) = cell.groups.iter().find(|g| g.kind == "bus" || g.kind == "bundle") {
        bail!("{file}: cell {name} has a {} group at line {}, which this reader does not handle", group.kind, group.line);
    }
    let pins: Vec<&Group> = cell.groups_of("pin").collect();
    if let Some(pin) = pins.iter().find(|p| p.args.is_empty()) {
        bail!("{file}: cell {name} has a pin group without a name at line {}", pin.line);
    }
    Ok(pins)
}

enum Axis {
    Slew,
    Load,
}

fn axis(variable: &str) -> Option<Axis> {
    match variable {
        "input_net_transition" | "related_pin_transition" | "constrained_pin_transition" => Some(Axis::Slew),
        "total_output_net_capacitance" => Some(Axis::Load),
        _ => None,
    }
}

/// Each axis of a table with its index, the table's own or else its template's.
fn table_axes(table: &Group, header: &Group) -> Result<Vec<(String, Vec<f64>)>> {
    let template = table.name().ok_or_else(|| anyhow!("the table names no template"))?;
    if template == "scalar" {
        return Ok(Vec::new());
    }
    let template_group = header
        .group("lu_table_template", template)
        .ok_or_else(|| anyhow!("the header has no lu_table_template {template}"))?;
    let mut axes = Vec::new();
    for (n, variable) in template_variables(header, template)?.into_iter().enumerate() {
        let index = format!("index_{}", n + 1);
        let values = if table.attr(&index).is_some() { table.floats(&index)? } else { template_group.floats(&index)? };
        axes.push((variable, values));
    }
    Ok(axes)
}

pub fn kit_ranges(lib: &Path, cell: &str) -> Result<KitRanges> {
    let (header, file) = library_header(lib)?;
    let units = Header { group: &header, file: &file }.units()?;
    let group = parse::read_cell(lib, cell)?;

    let mut max_slew: Option<f64> = None;
    let mut max_load: f64 = 0.0;
    let mut constraint_slews = Vec::new();
    for pin in cell_pins(&group, &file)? {
        for timing in pin.groups_of("timing") {
            for table in &timing.groups {
                let delay = DELAY_TABLES.contains(&table.kind.as_str());
                if !delay && !CONSTRAINT_TABLES.contains(&table.kind.as_str()) {
                    continue;
                }
                let place = || format!("{file}: cell {cell}: {} table at line {}", table.kind, table.line);
                let axes = table_axes(table, &header).map_err(|e| anyhow!("{}: {e:#}", place()))?;
                for (variable, index) in axes {
                    let largest = index.iter().copied().fold(f64::NEG_INFINITY, f64::max);
                    match (axis(&variable), delay) {
                        (Some(Axis::Slew), true) => max_slew = Some(max_slew.unwrap_or(0.0).max(si(largest, units.time_s))),
                        (Some(Axis::Load), true) => max_load = max_load.max(si(largest, units.capacitance_f)),
                        (Some(Axis::Slew), false) => constraint_slews.extend(index.iter().map(|&s| si(s, units.time_s))),
                        _ => bail!("{}: this reader takes no {variable} axis on a {} table", place(), table.kind),
                    }
                }
            }
        }
    }

    let max_slew = max_slew.ok_or_else(|| anyhow!("{file}: cell {cell} has no delay tables with a slew index"))?;
    constraint_slews.sort_by(f64::total_cmp);
    constraint_slews.dedup();
    Ok(KitRanges { max_slew, max_load, constraint_slews })
}

pub fn arc_shapes(lib: &Path, cell: &str) -> Result<Vec<ArcShape>> {
    let file = lib.display().to_string();
    let group = parse::read_cell(lib, cell)?;

    let mut arcs = Vec::new();
    for pin in cell_pins(&group, &file)? {
        for timing in pin.groups_of("timing") {
            let related = timing
                .simple("related_pin")
                .ok_or_else(|| anyhow!("{file}: cell {cell}: timing group at line {} has no related_pin", timing.line))?;
            let timing_type = timing.simple("timing_type").unwrap_or("combinational");
            let timing_sense = timing.simple("timing_sense").map(str::to_string);
            let mut tables: Vec<String> = timing
                .groups
                .iter()
                .map(|g| g.kind.clone())
                .filter(|kind| DELAY_TABLES.contains(&kind.as_str()) || CONSTRAINT_TABLES.contains(&kind.as_str()))
                .collect();
            tables.sort();
            tables.dedup();

            // one timing group may serve several pins and several related pins
            for name in &pin.args {
                for related_pin in related.split_whitespace() {
                    arcs.push(ArcShape {
                        related_pin: related_pin.to_string(),
                        pin: name.clone(),
                        timing_type: timing_type.to_string(),
                        timing_sense: timing_sense.clone(),
                        tables: tables.clone(),
                    });
                }
            }
        }
    }
    arcs.sort();
    Ok(arcs)
}

/// One combinational timing group of the kit's Liberty, with its tables in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct ShippedArc {
    pub related_pin: String,
    pub pin: String,
    pub timing_sense: Option<String>,
    pub tables: Vec<Table>,
}

/// The input capacitances and combinational delay tables of one cell as the kit ships them.
#[derive(Debug, Clone, PartialEq)]
pub struct ShippedCell {
    pub name: String,
    pub capacitances: Vec<PinCapacitance>,
    pub arcs: Vec<ShippedArc>,
}

pub fn shipped_cell(lib: &Path, cell: &str) -> Result<ShippedCell> {
    let (header, file) = library_header(lib)?;
    let units = Header { group: &header, file: &file }.units()?;
    let group = parse::read_cell(lib, cell)?;
    let place = |line: usize| format!("{file}: cell {cell}, line {line}");

    let mut capacitances = Vec::new();
    let mut arcs = Vec::new();
    for pin in cell_pins(&group, &file)? {
        let name = pin.name().unwrap_or("");
        if pin.simple("direction") == Some("input") {
            let read = |attribute: &str| -> Result<Option<f64>> {
                match pin.attr(attribute) {
                    None => Ok(None),
                    Some(_) => pin.number(attribute).map(|c| Some(si(c, units.capacitance_f))).map_err(|e| anyhow!("{}: {e:#}", place(pin.line))),
                }
            };
            let plain = read("capacitance")?;
            let edge = |attribute: &str| -> Result<f64> {
                read(attribute)?.or(plain).ok_or_else(|| anyhow!("{}: input {name} has neither {attribute} nor capacitance", place(pin.line)))
            };
            capacitances.push(PinCapacitance { pin: name.to_string(), rise: edge("rise_capacitance")?, fall: edge("fall_capacitance")? });
        }

        for timing in pin.groups_of("timing") {
            if timing.simple("timing_type").unwrap_or("combinational") != "combinational" {
                continue;
            }
            // a state-dependent group holds only part of the arc, and the ring cannot choose
            if timing.attr("when").is_some() {
                bail!("{}: the timing group carries a when condition, which this reader does not choose between", place(timing.line));
            }
            let related = timing.simple("related_pin").ok_or_else(|| anyhow!("{}: the timing group has no related_pin", place(timing.line)))?;
            let mut tables = Vec::new();
            for table in timing.groups.iter().filter(|g| DELAY_TABLES.contains(&g.kind.as_str())) {
                tables.push(shipped_table(table, &header, &units).map_err(|e| anyhow!("{}: {} {e:#}", place(table.line), table.kind))?);
            }
            for related_pin in related.split_whitespace() {
                if arcs.iter().any(|a: &ShippedArc| a.related_pin == related_pin && a.pin == name) {
                    bail!("{}: a second combinational group from {related_pin} to {name}", place(timing.line));
                }
                arcs.push(ShippedArc {
                    related_pin: related_pin.to_string(),
                    pin: name.to_string(),
                    timing_sense: timing.simple("timing_sense").map(str::to_string),
                    tables: tables.clone(),
                });
            }
        }
    }
    Ok(ShippedCell { name: cell.to_string(), capacitances, arcs })
}

/// A delay or transition table with slew as index_1 and load as index_2, whichever way round
/// its template has them.
fn shipped_table(table: &Group, header: &Group, units: &Units) -> Result<Table> {
    let axes = table_axes(table, header)?;
    let [(first, index_1), (second, index_2)] = axes.as_slice() else {
        bail!("has {} axes where a slew and a load were expected", axes.len());
    };
    let rows = table.float_rows("values")?;
    if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
        bail!("values do not fill {} rows of {}", index_1.len(), index_2.len());
    }
    let time = |values: &[f64]| values.iter().map(|&v| si(v, units.time_s)).collect::<Vec<f64>>();
    let load = |values: &[f64]| values.iter().map(|&v| si(v, units.capacitance_f)).collect::<Vec<f64>>();
    let values: Vec<Vec<f64>> = rows.iter().map(|row| time(row)).collect();
    match (axis(first), axis(second)) {
        (Some(Axis::Slew), Some(Axis::Load)) => Ok(Table { name: table.kind.clone(), index_1: time(index_1), index_2: load(index_2), values }),
        (Some(Axis::Load), Some(Axis::Slew)) => Ok(Table {
            name: table.kind.clone(),
            index_1: time(index_2),
            index_2: load(index_1),
            values: (0..index_2.len()).map(|j| values.iter().map(|row| row[j]).collect()).collect(),
        }),
        _ => bail!("has axes {first} and {second}, where a slew and a load were expected"),
    }
}

// LEF

/// SIZE w BY h of the macro, in square micrometres.
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let file = lef.display().to_string();
    let text = std::fs::read_to_string(lef).with_context(|| format!("{file}: cannot read"))?;
    let tokens: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .flat_map(|(n, line)| line.split('#').next().unwrap_or("").split_whitespace().map(move |t| (n + 1, t)))
        .collect();

    let start = tokens
        .windows(2)
        .position(|pair| pair[0].1 == "MACRO" && pair[1].1 == cell)
        .ok_or_else(|| anyhow!("{file}: no MACRO {cell}"))?;
    let body = &tokens[start + 2..];
    let end = body.windows(2).position(|pair| pair[0].1 == "END" && pair[1].1 == cell).unwrap_or(body.len());

    let (at, (line, _)) = body[..end]
        .iter()
        .enumerate()
        .find(|(_, (_, token))| *token == "SIZE")
        .ok_or_else(|| anyhow!("{file}: MACRO {cell} has no SIZE"))?;
    let words: Vec<&str> = body[at + 1..end].iter().take(3).map(|(_, t)| t.trim_end_matches(';')).collect();
    let [width, "BY", height] = words.as_slice() else {
        bail!("{file}:{line}: SIZE of {cell} is not written as `SIZE w BY h`");
    };
    let width = parse_number(width).map_err(|e| anyhow!("{file}:{line}: SIZE of {cell}: {e}"))?;
    let height = parse_number(height).map_err(|e| anyhow!("{file}:{line}: SIZE of {cell}: {e}"))?;
    Ok(width * height)
}
