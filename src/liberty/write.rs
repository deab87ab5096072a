//! Writes our Liberty library from the characterised models, laid out as the kit lays out its
//! own. Every cell is checked against its description and every table against its index
//! before the first line is written, so a bad model fails whole rather than leaving half a
//! library. Values arrive in SI units and leave in the units the conditions name.

use crate::cell::CellDesc;
use crate::model::{ArcModel, CellModel, Conditions, Table};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeSet;

/// The Liberty text of a library holding `cells`, each written under its description's name.
pub fn write_library(name: &str, conditions: &Conditions, cells: &[(CellDesc, CellModel)]) -> Result<String> {
    check_conditions(conditions)?;

    let mut shapes = BTreeSet::new();
    let mut names = BTreeSet::new();
    for (desc, model) in cells {
        ensure!(names.insert(desc.name.as_str()), "cell {} is given twice", desc.name);
        check_cell(desc, model, &mut shapes).with_context(|| format!("cell {}", desc.name))?;
    }

    let mut out = Writer::new(conditions);
    out.open("library", name);
    write_header(&mut out, conditions);
    for shape in &shapes {
        write_template(&mut out, shape);
    }
    for (desc, model) in cells {
        out.blank();
        write_cell(&mut out, desc, model);
    }
    out.close();
    Ok(out.text)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    Delay,
    Constraint,
    /// a min_pulse_width table, over the clock slew only
    Pulse,
}

/// A table's template: its kind and index counts.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub(crate) struct Shape {
    kind: Kind,
    rows: usize,
    columns: usize,
}

impl Shape {
    fn of(table: &Table) -> Result<Shape> {
        let kind = match table.name.as_str() {
            "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" => Kind::Delay,
            "rise_constraint" | "fall_constraint" if table.index_2.is_empty() => Kind::Pulse,
            "rise_constraint" | "fall_constraint" => Kind::Constraint,
            other => bail!("table {other} is not a delay, transition or constraint table"),
        };
        Ok(Shape { kind, rows: table.index_1.len(), columns: table.index_2.len() })
    }

    fn name(&self) -> String {
        match self.kind {
            Kind::Delay => format!("delay_{}x{}", self.rows, self.columns),
            Kind::Constraint => format!("constraint_{}x{}", self.rows, self.columns),
            Kind::Pulse => format!("pulse_width_{}", self.rows),
        }
    }

    fn variables(&self) -> &'static [&'static str] {
        match self.kind {
            Kind::Delay => &["input_net_transition", "total_output_net_capacitance"],
            Kind::Constraint => &["related_pin_transition", "constrained_pin_transition"],
            Kind::Pulse => &["related_pin_transition"],
        }
    }
}

fn is_constraint(timing_type: &str) -> bool {
    ["setup", "hold", "recovery", "removal"].iter().any(|prefix| timing_type.starts_with(prefix))
}

// checks

pub(crate) fn check_conditions(conditions: &Conditions) -> Result<()> {
    let units = &conditions.units;
    for (unit, scale) in [
        ("time", units.time_s),
        ("capacitance", units.capacitance_f),
        ("voltage", units.voltage_v),
    ] {
        ensure!(scale.is_finite() && scale > 0.0, "the {unit} unit has scale {scale}");
    }

    let header = [
        conditions.nom_voltage,
        conditions.nom_temperature,
        conditions.nom_process,
        conditions.input_threshold_pct_rise,
        conditions.input_threshold_pct_fall,
        conditions.output_threshold_pct_rise,
        conditions.output_threshold_pct_fall,
        conditions.slew_lower_threshold_pct_rise,
        conditions.slew_lower_threshold_pct_fall,
        conditions.slew_upper_threshold_pct_rise,
        conditions.slew_upper_threshold_pct_fall,
        conditions.slew_derate_from_library,
        conditions.default_max_transition,
        units.capacitive_load_unit.0,
    ];
    ensure!(header.iter().all(|x| x.is_finite()), "a header value of the conditions is not a number");

    let waveform = &conditions.driver_waveform;
    ensure!(
        !waveform.slews.is_empty() && !waveform.voltages.is_empty(),
        "driver waveform {} has an empty index",
        waveform.name
    );
    ensure!(
        waveform.times.len() == waveform.slews.len(),
        "driver waveform {} has {} rows for {} slews",
        waveform.name,
        waveform.times.len(),
        waveform.slews.len()
    );
    for (row, times) in waveform.times.iter().enumerate() {
        ensure!(
            times.len() == waveform.voltages.len(),
            "driver waveform {} row {row} has {} times for {} voltages",
            waveform.name,
            times.len(),
            waveform.voltages.len()
        );
    }
    let mut points = waveform.slews.iter().chain(&waveform.voltages).chain(waveform.times.iter().flatten());
    ensure!(points.all(|x| x.is_finite()), "driver waveform {} holds a value that is not a number", waveform.name);
    Ok(())
}

pub(crate) fn check_cell(desc: &CellDesc, model: &CellModel, shapes: &mut BTreeSet<Shape>) -> Result<()> {
    ensure!(model.name == desc.name, "the model is for cell {}", model.name);
    ensure!(model.area.is_finite(), "area {} is not a number", model.area);

    for capacitance in &model.capacitances {
        ensure!(
            desc.pin(&capacitance.pin).is_some(),
            "capacitance given for pin {}, which the description lacks",
            capacitance.pin
        );
        ensure!(
            capacitance.rise.is_finite() && capacitance.fall.is_finite(),
            "pin {} capacitance is not a number",
            capacitance.pin
        );
    }

    for arc in &model.arcs {
        check_arc(desc, arc, shapes)
            .with_context(|| format!("{} arc {} to {}", arc.timing_type, arc.related_pin, arc.pin))?;
    }

    // A cell is written whole or not at all. A cell that keeps its function but loses an arc
    // is mapped by Yosys, and OpenSTA drops every path through the missing arc unreported.
    ensure!(!model.arcs.is_empty(), "the model has no timing arc, and a cell without one is not written");
    for wanted in &desc.arcs {
        ensure!(
            model.arcs.iter().any(|arc| arc.related_pin == wanted.related_pin && arc.pin == wanted.pin && arc.timing_type == wanted.timing_type),
            "the model lacks the {} arc {} to {} of the description, and a cell is not written in part",
            wanted.timing_type,
            wanted.related_pin,
            wanted.pin
        );
    }

    Ok(())
}

fn check_arc(desc: &CellDesc, arc: &ArcModel, shapes: &mut BTreeSet<Shape>) -> Result<()> {
    for pin in [&arc.related_pin, &arc.pin] {
        ensure!(desc.pin(pin).is_some(), "pin {pin} is not in the description");
    }

    // OpenSTA warns on a timing group without a table
    ensure!(!arc.tables.is_empty(), "the arc has no tables");

    let wanted = if arc.timing_type == "min_pulse_width" {
        Kind::Pulse
    } else if is_constraint(&arc.timing_type) {
        Kind::Constraint
    } else {
        Kind::Delay
    };
    let mut seen = BTreeSet::new();
    for table in &arc.tables {
        ensure!(seen.insert(table.name.as_str()), "table {} is given twice", table.name);
        let shape = Shape::of(table)?;
        ensure!(shape.kind == wanted, "table {} does not belong in a {} arc", table.name, arc.timing_type);
        check_table(table).with_context(|| format!("table {}", table.name))?;
        shapes.insert(shape);
    }
    Ok(())
}

pub(crate) fn check_table(table: &Table) -> Result<()> {
    if table.index_2.is_empty() {
        return check_pulse_table(table);
    }
    for (label, index) in [("index_1", &table.index_1), ("index_2", &table.index_2)] {
        ensure!(!index.is_empty(), "{label} is empty; only two-dimensional tables are written");
        ensure!(index.iter().all(|x| x.is_finite()), "{label} holds a value that is not a number");
        ensure!(index.windows(2).all(|pair| pair[0] < pair[1]), "{label} does not rise strictly");
    }

    ensure!(
        table.values.len() == table.index_1.len(),
        "{} rows of values for {} index_1 points",
        table.values.len(),
        table.index_1.len()
    );
    for (row, values) in table.values.iter().enumerate() {
        ensure!(
            values.len() == table.index_2.len(),
            "row {row} has {} values for {} index_2 points",
            values.len(),
            table.index_2.len()
        );
        ensure!(values.iter().all(|v| v.is_finite()), "row {row} holds a value that is not a number");
    }
    Ok(())
}

/// A one-dimensional table holds one value a row, a row for each index_1 point.
fn check_pulse_table(table: &Table) -> Result<()> {
    ensure!(table.index_1.len() >= 2, "a one-dimensional table needs two index_1 points, not {}", table.index_1.len());
    ensure!(table.index_1.iter().all(|x| x.is_finite()), "index_1 holds a value that is not a number");
    ensure!(table.index_1.windows(2).all(|pair| pair[0] < pair[1]), "index_1 does not rise strictly");
    ensure!(table.values.len() == table.index_1.len(), "{} rows of values for {} index_1 points", table.values.len(), table.index_1.len());
    ensure!(table.values.iter().all(|row| row.len() == 1), "a one-dimensional table has one value a row");
    ensure!(table.values.iter().all(|row| row[0].is_finite() && row[0] > 0.0), "a pulse width is not a positive number");
    Ok(())
}

// text

pub(crate) struct Writer {
    pub(crate) text: String,
    pub(crate) depth: usize,
    time: f64,
    capacitance: f64,
    voltage: f64,
    waveform: String,
}

impl Writer {
    pub(crate) fn new(conditions: &Conditions) -> Writer {
        let units = &conditions.units;
        Writer {
            text: String::new(),
            depth: 0,
            time: units.time_s,
            capacitance: units.capacitance_f,
            voltage: units.voltage_v,
            waveform: conditions.driver_waveform.name.clone(),
        }
    }

    fn line(&mut self, line: &str) {
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    pub(crate) fn blank(&mut self) {
        self.text.push('\n');
    }

    pub(crate) fn open(&mut self, group: &str, name: &str) {
        if name.is_empty() {
            self.line(&format!("{group} () {{"));
        } else {
            self.line(&format!("{group} (\"{name}\") {{"));
        }
        self.depth += 1;
    }

    pub(crate) fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn string(&mut self, attribute: &str, value: &str) {
        self.line(&format!("{attribute} : \"{value}\";"));
    }

    fn number(&mut self, attribute: &str, value: f64) {
        self.line(&format!("{attribute} : {};", number(value)));
    }

    fn index(&mut self, which: &str, points: &[f64], scale: f64) {
        self.line(&format!("{which}(\"{}\");", row(points, scale)));
    }

    /// values("..", \ then one row a line, as the kit writes them
    fn values(&mut self, rows: &[Vec<f64>], scale: f64) {
        let last = rows.len() - 1;
        for (i, values) in rows.iter().enumerate() {
            let head = if i == 0 { "values(" } else { "    " };
            let tail = if i == last { ");" } else { ", \\" };
            self.line(&format!("{head}\"{}\"{tail}", row(values, scale)));
        }
    }
}

fn row(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| number(v / scale)).collect::<Vec<_>>().join(", ")
}

/// Ten significant digits in fixed point, trailing zeros trimmed.
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0.0".to_string();
    }

    // the exponent after rounding, so 9.9999999999 counts as 10
    let scientific = format!("{value:.9e}");
    let exponent: i32 = scientific.split('e').nth(1).and_then(|e| e.parse().ok()).unwrap_or(0);
    let decimals = (9 - exponent).clamp(0, 30) as usize;

    let mut text = format!("{value:.decimals$}");
    if text.contains('.') {
        let kept = text.trim_end_matches('0').len();
        text.truncate(kept);
    }
    if text.ends_with('.') {
        text.push('0');
    } else if !text.contains('.') {
        text.push_str(".0");
    }
    if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        return "0.0".to_string();
    }
    text
}

pub(crate) fn write_header(out: &mut Writer, conditions: &Conditions) {
    let units = &conditions.units;
    let vdd = conditions.nom_voltage / out.voltage;

    // units
    out.string("delay_model", "table_lookup");
    out.string("time_unit", &units.time_unit);
    out.string("voltage_unit", &units.voltage_unit);
    out.string("current_unit", &units.current_unit);
    out.string("leakage_power_unit", &units.leakage_power_unit);
    out.string("pulling_resistance_unit", &units.pulling_resistance_unit);
    let (load, load_unit) = &units.capacitive_load_unit;
    out.line(&format!("capacitive_load_unit({}, \"{load_unit}\");", number(*load)));

    // nominal corner
    out.number("nom_process", conditions.nom_process);
    out.number("nom_temperature", conditions.nom_temperature);
    out.number("nom_voltage", vdd);
    out.open("operating_conditions", &conditions.operating_conditions);
    out.number("process", conditions.nom_process);
    out.number("temperature", conditions.nom_temperature);
    out.number("voltage", vdd);
    out.string("tree_type", "balanced_tree");
    out.close();
    out.string("default_operating_conditions", &conditions.operating_conditions);

    // thresholds
    out.number("input_threshold_pct_rise", conditions.input_threshold_pct_rise);
    out.number("input_threshold_pct_fall", conditions.input_threshold_pct_fall);
    out.number("output_threshold_pct_rise", conditions.output_threshold_pct_rise);
    out.number("output_threshold_pct_fall", conditions.output_threshold_pct_fall);
    out.number("slew_lower_threshold_pct_rise", conditions.slew_lower_threshold_pct_rise);
    out.number("slew_lower_threshold_pct_fall", conditions.slew_lower_threshold_pct_fall);
    out.number("slew_upper_threshold_pct_rise", conditions.slew_upper_threshold_pct_rise);
    out.number("slew_upper_threshold_pct_fall", conditions.slew_upper_threshold_pct_fall);
    out.number("slew_derate_from_library", conditions.slew_derate_from_library);
    out.number("default_max_transition", conditions.default_max_transition / out.time);

    // supplies
    out.line(&format!("voltage_map(\"VPWR\", {});", number(vdd)));
    out.line(&format!("voltage_map(\"VGND\", {});", number(0.0)));
    out.line(&format!("voltage_map(\"VPB\", {});", number(vdd)));
    out.line(&format!("voltage_map(\"VNB\", {});", number(0.0)));

    // driver waveform
    let waveform = &conditions.driver_waveform;
    let time = out.time;
    out.open("lu_table_template", "driver_waveform_template");
    out.string("variable_1", "input_net_transition");
    out.string("variable_2", "normalized_voltage");
    out.line(&format!("index_1(\"{}\");", placeholders(waveform.slews.len())));
    out.line(&format!("index_2(\"{}\");", placeholders(waveform.voltages.len())));
    out.close();
    out.open("normalized_driver_waveform", "driver_waveform_template");
    if !waveform.name.is_empty() {
        out.string("driver_waveform_name", &waveform.name);
    }
    out.index("index_1", &waveform.slews, time);
    out.index("index_2", &waveform.voltages, 1.0);
    out.values(&waveform.times, time);
    out.close();
}

fn placeholders(count: usize) -> String {
    (1..=count).map(|i| i.to_string()).collect::<Vec<_>>().join(", ")
}

pub(crate) fn write_template(out: &mut Writer, shape: &Shape) {
    out.open("lu_table_template", &shape.name());
    for (k, variable) in shape.variables().iter().enumerate() {
        out.string(&format!("variable_{}", k + 1), variable);
    }
    out.line(&format!("index_1(\"{}\");", placeholders(shape.rows)));
    if shape.kind != Kind::Pulse {
        out.line(&format!("index_2(\"{}\");", placeholders(shape.columns)));
    }
    out.close();
}

pub(crate) fn write_cell(out: &mut Writer, desc: &CellDesc, model: &CellModel) {
    out.open("cell", &desc.name);
    out.number("area", model.area);

    // a named waveform applies only where a cell asks for it
    if !out.waveform.is_empty() {
        let name = out.waveform.clone();
        out.string("driver_waveform_rise", &name);
        out.string("driver_waveform_fall", &name);
    }

    if let Some(ff) = &desc.ff {
        out.line(&format!("ff (\"{}\",\"{}\") {{", ff.state[0], ff.state[1]));
        out.depth += 1;
        out.string("clocked_on", &ff.clocked_on);
        out.string("next_state", &ff.next_state);
        out.close();
    }
    if let Some(latch) = &desc.latch {
        out.line(&format!("latch (\"{}\",\"{}\") {{", latch.state[0], latch.state[1]));
        out.depth += 1;
        out.string("enable", &latch.enable);
        out.string("data_in", &latch.data_in);
        out.close();
    }

    // supply pins
    for (pin, kind, bias) in [
        ("VGND", "primary_ground", Some("VNB")),
        ("VNB", "pwell", None),
        ("VPB", "nwell", None),
        ("VPWR", "primary_power", Some("VPB")),
    ] {
        out.open("pg_pin", pin);
        out.string("pg_type", kind);
        match bias {
            Some(bias) => out.string("related_bias_pin", bias),
            None => out.string("physical_connection", "device_layer"),
        }
        out.string("voltage_name", pin);
        out.close();
    }

    for pin in &desc.pins {
        out.open("pin", &pin.name);
        out.string("direction", &pin.direction);
        out.string("related_power_pin", "VPWR");
        out.string("related_ground_pin", "VGND");
        if let Some(capacitance) = model.capacitances.iter().find(|c| c.pin == pin.name) {
            let scale = out.capacitance;
            out.number("capacitance", (capacitance.rise + capacitance.fall) / 2.0 / scale);
            out.number("rise_capacitance", capacitance.rise / scale);
            out.number("fall_capacitance", capacitance.fall / scale);
        }
        if pin.clock {
            out.line("clock : true;");
        }
        if let Some(function) = &pin.function {
            out.string("function", function);
        }
        for arc in model.arcs.iter().filter(|arc| arc.pin == pin.name) {
            write_arc(out, arc);
        }
        out.close();
    }

    out.close();
}

fn write_arc(out: &mut Writer, arc: &ArcModel) {
    out.open("timing", "");
    out.string("related_pin", &arc.related_pin);
    out.string("timing_type", &arc.timing_type);
    if let Some(sense) = &arc.timing_sense {
        out.string("timing_sense", sense);
    }
    for table in &arc.tables {
        // checked before writing began
        let shape = Shape::of(table).expect("table kind");
        out.open(&table.name, &shape.name());
        match shape.kind {
            Kind::Pulse => {
                let time = out.time;
                out.index("index_1", &table.index_1, time);
                let row: Vec<f64> = table.values.iter().map(|v| v[0]).collect();
                out.values(&[row], time);
            }
            Kind::Delay | Kind::Constraint => {
                let second = if shape.kind == Kind::Delay { out.capacitance } else { out.time };
                let time = out.time;
                out.index("index_1", &table.index_1, time);
                out.index("index_2", &table.index_2, second);
                out.values(&table.values, time);
            }
        }
        out.close();
    }
    out.close();
}
