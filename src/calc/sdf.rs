//! The files OpenSTA needs to time one path with the calculator's numbers: SDF 3.0 (IEEE 1497)
//! with the stage delays and the constraints, a gate-level Verilog netlist of the path, and an
//! SDC with its clocks. The SDF is written from an `SdfDesign`, which the calculator fills in
//! with the instance names `instance_names` gives, so the three files agree.

use crate::calc::path::{PathDesc, Scheme, Stage};
use crate::liberty::parse::Group;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

/// The SDF time scale, taken from the Liberty `time_unit`.
#[derive(Debug, Clone, PartialEq)]
pub struct TimeScale {
    /// as Liberty and SDF spell it, e.g. "1ns"
    pub unit: String,
    pub seconds: f64,
}

impl TimeScale {
    /// Liberty allows exactly 1ps, 10ps, 100ps and 1ns.
    pub fn from_liberty(unit: &str) -> Result<TimeScale> {
        let seconds = match unit.trim() {
            "1ps" => 1e-12,
            "10ps" => 1e-11,
            "100ps" => 1e-10,
            "1ns" => 1e-9,
            other => bail!("Liberty time unit {other:?} is not one of 1ps, 10ps, 100ps, 1ns"),
        };
        Ok(TimeScale { unit: unit.trim().to_string(), seconds })
    }

    /// Decimals that resolve 1 fs in this unit.
    fn decimals(&self) -> usize {
        (self.seconds / 1e-15).log10().round() as usize
    }

    /// A time in seconds, written in this unit.
    pub fn format(&self, seconds: f64) -> String {
        let text = format!("{:.*}", self.decimals(), seconds / self.seconds);
        if text.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
            return text.trim_start_matches('-').to_string();
        }
        text
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Posedge,
    Negedge,
}

impl Edge {
    fn keyword(self) -> &'static str {
        match self {
            Edge::Posedge => "posedge",
            Edge::Negedge => "negedge",
        }
    }
}

/// One cell arc, `(IOPATH input output (rise) (fall))`, rise and fall naming the output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct IoPath {
    pub input: String,
    /// posedge for a flip-flop's CLK and a latch's GATE, none for a combinational arc
    pub input_edge: Option<Edge>,
    pub output: String,
    /// (min, max) in seconds
    pub rise: (f64, f64),
    /// (min, max) in seconds
    pub fall: (f64, f64),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CheckKind {
    Setup,
    Hold,
}

impl CheckKind {
    fn keyword(self) -> &'static str {
        match self {
            CheckKind::Setup => "SETUP",
            CheckKind::Hold => "HOLD",
        }
    }
}

/// `(SETUP (posedge D) (posedge CLK) (v::v))`: a constraint on the data pin against the
/// clock pin's edge. A data edge of posedge is the D rise, negedge the D fall.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingCheck {
    pub kind: CheckKind,
    pub data: String,
    pub data_edge: Option<Edge>,
    pub clock: String,
    pub clock_edge: Edge,
    /// seconds
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SdfInstance {
    pub cell: String,
    pub name: String,
    pub iopaths: Vec<IoPath>,
    pub checks: Vec<TimingCheck>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SdfDesign {
    /// the top module, which is the path's name
    pub design: String,
    pub timescale: TimeScale,
    pub instances: Vec<SdfInstance>,
}

fn identifier(what: &str, name: &str) -> Result<()> {
    let mut chars = name.chars();
    let first = chars.next().ok_or_else(|| anyhow!("{what} has an empty name"))?;
    if !(first.is_ascii_alphabetic() || first == '_') || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("{what} {name:?} is not a plain identifier");
    }
    Ok(())
}

fn check_design(design: &SdfDesign) -> Result<()> {
    identifier("design", &design.design)?;
    if design.instances.is_empty() {
        bail!("design {} has no instance", design.design);
    }

    let mut names = BTreeSet::new();
    for instance in &design.instances {
        let name = &instance.name;
        identifier("instance", name)?;
        identifier(&format!("cell of instance {name}"), &instance.cell)?;
        if !names.insert(name.as_str()) {
            bail!("instance {name} is written twice");
        }
        if instance.iopaths.is_empty() && instance.checks.is_empty() {
            bail!("instance {name} has neither an IOPATH nor a timing check");
        }

        let mut arcs = BTreeSet::new();
        for arc in &instance.iopaths {
            identifier(&format!("instance {name}: input"), &arc.input)?;
            identifier(&format!("instance {name}: output"), &arc.output)?;
            if !arcs.insert((arc.input.as_str(), arc.input_edge.map(Edge::keyword), arc.output.as_str())) {
                bail!("instance {name}: IOPATH {} to {} is written twice", arc.input, arc.output);
            }
            for (edge, (min, max)) in [("rise", arc.rise), ("fall", arc.fall)] {
                if !(min.is_finite() && max.is_finite()) {
                    bail!("instance {name}: IOPATH {} to {} {edge} ({min:e}, {max:e}) is not a time", arc.input, arc.output);
                }
                if min > max {
                    bail!("instance {name}: IOPATH {} to {} {edge} has min {min:e} above max {max:e}", arc.input, arc.output);
                }
            }
        }

        let mut checks = BTreeSet::new();
        for check in &instance.checks {
            let kind = check.kind.keyword();
            identifier(&format!("instance {name}: {kind} data pin"), &check.data)?;
            identifier(&format!("instance {name}: {kind} clock pin"), &check.clock)?;
            if !checks.insert((kind, check.data.as_str(), check.data_edge.map(Edge::keyword), check.clock.as_str(), check.clock_edge.keyword())) {
                bail!("instance {name}: {kind} of {} against {} is written twice", check.data, check.clock);
            }
            if !check.value.is_finite() {
                bail!("instance {name}: {kind} of {} value {} is not a time", check.data, check.value);
            }
        }
    }
    Ok(())
}

fn port(pin: &str, edge: Option<Edge>) -> String {
    match edge {
        Some(edge) => format!("({} {pin})", edge.keyword()),
        None => pin.to_string(),
    }
}

/// SDF 3.0 text of the design, every value as `(min::max)` in the design's time scale.
pub fn write_sdf(design: &SdfDesign) -> Result<String> {
    check_design(design).context("SDF")?;
    let scale = &design.timescale;
    let triple = |min: f64, max: f64| format!("({}::{})", scale.format(min), scale.format(max));

    let mut out = String::new();
    out.push_str("(DELAYFILE\n");
    out.push_str("  (SDFVERSION \"3.0\")\n");
    writeln!(out, "  (DESIGN \"{}\")", design.design).unwrap();
    out.push_str("  (PROGRAM \"eptick\")\n");
    out.push_str("  (DIVIDER /)\n");
    writeln!(out, "  (TIMESCALE {})", scale.unit).unwrap();

    for instance in &design.instances {
        out.push_str("  (CELL\n");
        writeln!(out, "    (CELLTYPE \"{}\")", instance.cell).unwrap();
        writeln!(out, "    (INSTANCE {})", instance.name).unwrap();

        if !instance.iopaths.is_empty() {
            out.push_str("    (DELAY\n      (ABSOLUTE\n");
            for arc in &instance.iopaths {
                let input = port(&arc.input, arc.input_edge);
                let (rise, fall) = (triple(arc.rise.0, arc.rise.1), triple(arc.fall.0, arc.fall.1));
                writeln!(out, "        (IOPATH {input} {} {rise} {fall})", arc.output).unwrap();
            }
            out.push_str("      )\n    )\n");
        }

        if !instance.checks.is_empty() {
            out.push_str("    (TIMINGCHECK\n");
            for check in &instance.checks {
                let data = port(&check.data, check.data_edge);
                let clock = port(&check.clock, Some(check.clock_edge));
                writeln!(out, "      ({} {data} {clock} {})", check.kind.keyword(), triple(check.value, check.value)).unwrap();
            }
            out.push_str("    )\n");
        }
        out.push_str("  )\n");
    }
    out.push_str(")\n");
    Ok(out)
}

/// The instance names of one segment, in the order the data passes them.
#[derive(Debug, Clone, PartialEq)]
pub struct SegmentInstances {
    pub launch: String,
    pub stages: Vec<String>,
    pub capture: String,
}

/// Names shared by the netlist and the SDF. The first segment runs from `launch` to
/// `capture`; the second segment of a two-phase loop runs from `capture` back to `launch`.
/// A chain of flip-flops runs from `launch` through `flop2`, `flop3` and so on to `capture`.
/// Stage k of segment s is `stage{s}_{k}`, both counted from 1.
pub fn instance_names(path: &PathDesc) -> Vec<SegmentInstances> {
    let elements = element_names(path);
    path.segments
        .iter()
        .enumerate()
        .map(|(s, segment)| {
            let (launch, capture) = match path.scheme {
                Scheme::TwoPhase if s == 1 => (&elements[1], &elements[0]),
                _ => (&elements[s], &elements[s + 1]),
            };
            SegmentInstances {
                launch: launch.clone(),
                stages: (1..=segment.stages.len()).map(|k| format!("stage{}_{k}", s + 1)).collect(),
                capture: capture.clone(),
            }
        })
        .collect()
}

/// The names of each side launch of a flip-flop path: its flip-flop `side{j}` and its
/// stages `side{j}_{k}`, both counted from 1, ending on the main segment's last stage, which
/// stands as its capture here.
pub fn side_names(path: &PathDesc) -> Vec<SegmentInstances> {
    let last = path.segments[0].stages.len();
    path.sides()
        .iter()
        .enumerate()
        .map(|(j, side)| SegmentInstances {
            launch: format!("side{}", j + 1),
            stages: (1..=side.stages.len()).map(|k| format!("side{}_{k}", j + 1)).collect(),
            capture: format!("stage1_{last}"),
        })
        .collect()
}

/// The data input of a side launch's flip-flop.
fn side_input(name: &str) -> String {
    format!("{name}_d")
}

/// The sequencing elements in the order the data first reach them.
fn element_names(path: &PathDesc) -> Vec<String> {
    let count = match path.scheme {
        Scheme::TwoPhase => 2,
        Scheme::FlipFlops | Scheme::Pulsed | Scheme::Mixed => path.segments.len() + 1,
    };
    (0..count)
        .map(|i| match i {
            0 => "launch".to_string(),
            i if i == count - 1 => "capture".to_string(),
            i => format!("flop{}", i + 1),
        })
        .collect()
}

/// The net on an element's Q: `q` is the netlist's output.
fn output_net(element: &str) -> String {
    match element {
        "capture" => "q".to_string(),
        other => format!("{other}_q"),
    }
}

/// The pins of one Liberty cell, in the library's order.
struct CellPins {
    inputs: Vec<String>,
    outputs: Vec<String>,
    clocks: Vec<String>,
    /// pg pins and the level each is tied to
    supplies: Vec<(String, bool)>,
    sequential: Option<&'static str>,
}

fn cell_pins(library: &Group, cell: &str) -> Result<CellPins> {
    let group = library.group("cell", cell).ok_or_else(|| anyhow!("cell {cell} is not in the library"))?;
    let mut pins = CellPins { inputs: Vec::new(), outputs: Vec::new(), clocks: Vec::new(), supplies: Vec::new(), sequential: None };

    for pin in group.groups_of("pin") {
        let [name] = pin.args.as_slice() else {
            bail!("cell {cell}: the pin group at line {} names {:?}, not one pin", pin.line, pin.args);
        };
        let name = name.clone();
        identifier(&format!("cell {cell}: pin"), &name)?;
        match pin.simple("direction") {
            Some("input") => {
                if pin.simple("clock") == Some("true") {
                    pins.clocks.push(name.clone());
                }
                pins.inputs.push(name);
            }
            Some("output") => pins.outputs.push(name),
            other => bail!("cell {cell}: pin {name} has direction {other:?}, not input or output"),
        }
    }

    for pg in group.groups_of("pg_pin") {
        let [name] = pg.args.as_slice() else {
            bail!("cell {cell}: the pg_pin group at line {} names {:?}, not one pin", pg.line, pg.args);
        };
        let name = name.clone();
        identifier(&format!("cell {cell}: pg_pin"), &name)?;
        let high = match pg.simple("pg_type") {
            Some("primary_power") | Some("nwell") => true,
            Some("primary_ground") | Some("pwell") => false,
            other => bail!("cell {cell}: pg_pin {name} has pg_type {other:?}, which we do not tie"),
        };
        pins.supplies.push((name, high));
    }

    pins.sequential = match (group.groups_of("ff").next(), group.groups_of("latch").next()) {
        (Some(_), None) => Some("ff"),
        (None, Some(_)) => Some("latch"),
        (None, None) => None,
        (Some(_), Some(_)) => bail!("cell {cell} has both an ff and a latch group"),
    };
    Ok(pins)
}

/// One instance line with every pin of the cell connected, signal pins in the library's
/// order and then the supplies.
fn instance_line(cell: &str, name: &str, pins: &CellPins, signals: &[(String, String)]) -> String {
    let mut connections: Vec<String> = pins
        .inputs
        .iter()
        .chain(&pins.outputs)
        .map(|pin| {
            let net = &signals.iter().find(|(p, _)| p == pin).expect("every signal pin is given a net").1;
            format!(".{pin}({net})")
        })
        .collect();
    connections.extend(pins.supplies.iter().map(|(pin, high)| format!(".{pin}({})", if *high { "1'b1" } else { "1'b0" })));
    format!("  {cell} {name} ({});", connections.join(", "))
}

/// One stage's instance line, its input `pin` on `net` and each other input tied or on the
/// net a side launch gives it in `joined`; the net on its output.
fn stage_line(library: &Group, stage: &Stage, name: &str, net: &str, joined: &BTreeMap<String, String>, wires: &mut Vec<String>, lines: &mut Vec<String>) -> Result<String> {
    let cell = &stage.cell;
    let pins = cell_pins(library, cell)?;
    if pins.sequential.is_some() || !pins.clocks.is_empty() {
        bail!("stage {name} cell {cell} is sequential or clocked");
    }
    if !pins.inputs.contains(&stage.pin) {
        bail!("stage {name} cell {cell} has no input {}", stage.pin);
    }
    if let Some(tied) = stage.ties.keys().find(|t| !pins.inputs.contains(t)) {
        bail!("stage {name} cell {cell} has no input {tied} to tie");
    }
    if let Some(pin) = joined.keys().find(|p| !pins.inputs.contains(p)) {
        bail!("stage {name} cell {cell} has no input {pin} for a side launch to drive");
    }
    let [output] = pins.outputs.as_slice() else {
        bail!("stage {name} cell {cell} has outputs {:?}, not exactly one", pins.outputs);
    };

    let mut signals = Vec::new();
    for input in &pins.inputs {
        let level = if *input == stage.pin {
            net.to_string()
        } else {
            match (stage.ties.get(input), joined.get(input)) {
                (Some(true), None) => "1'b1".to_string(),
                (Some(false), None) => "1'b0".to_string(),
                (None, Some(side)) => side.clone(),
                (Some(_), Some(_)) => bail!("stage {name} input {input} is tied and driven by a side launch"),
                (None, None) => bail!("stage {name} input {input} is neither on the path nor tied"),
            }
        };
        signals.push((input.clone(), level));
    }
    let out = format!("{name}_{}", output.to_lowercase());
    signals.push((output.clone(), out.clone()));
    wires.push(out.clone());
    lines.push(instance_line(cell, name, &pins, &signals));
    Ok(out)
}

/// A gate-level netlist of the path, every cell pin connected, for OpenSTA with the library
/// that holds the path's cells. Flip-flops and pulsed latches share one clock input `clk`,
/// a two-phase loop has `phi1` on `launch` and `phi2` on `capture`. Data input `d` drives the
/// launching element's D (a two-phase loop has none, because its second segment feeds
/// `launch`), and output `q` is the Q of `capture`. The Q of any other element is the wire
/// `NAME_q`.
pub fn write_verilog(path: &PathDesc, library: &Group) -> Result<String> {
    let context = || format!("Verilog of path {}", path.name);
    let names = instance_names(path);
    let (kind, kind_name) = match path.scheme {
        Scheme::FlipFlops => ("ff", "flip-flop"),
        Scheme::TwoPhase | Scheme::Pulsed => ("latch", "latch"),
        Scheme::Mixed => ("", "flip-flop or latch"),
    };

    // sequencing elements
    let element_cells: Vec<&String> = std::iter::once(&path.segments[0].launch.cell)
        .chain(path.segments.iter().map(|segment| &segment.capture.cell))
        .take(element_names(path).len())
        .collect();
    let mut elements = Vec::new();
    for (i, (name, cell)) in element_names(path).into_iter().zip(element_cells).enumerate() {
        let clock = match (path.scheme, i) {
            (Scheme::TwoPhase, 0) => "phi1",
            (Scheme::TwoPhase, _) => "phi2",
            (Scheme::Mixed, i) if path.elements()[i].phase == Some(2) => "phi2",
            (Scheme::Mixed, _) => "phi1",
            _ => "clk",
        };
        let pins = cell_pins(library, cell).with_context(context)?;
        let fits = match path.scheme {
            Scheme::Mixed => matches!(pins.sequential, Some("ff" | "latch")),
            _ => pins.sequential == Some(kind),
        };
        if !fits {
            bail!("{}: {name} cell {cell} is not a {kind_name}, as a {} path needs", context(), path.scheme.name());
        }
        let [clock_pin] = pins.clocks.as_slice() else {
            bail!("{}: {name} cell {cell} has clock pins {:?}, not exactly one", context(), pins.clocks);
        };
        let clock_pin = clock_pin.clone();
        if let Some(pin) = pins.inputs.iter().find(|p| **p != clock_pin && *p != "D") {
            bail!("{}: {name} cell {cell} has input {pin}, which a path element leaves unconnected", context());
        }
        if !pins.inputs.iter().any(|p| p == "D") || pins.outputs != ["Q"] {
            bail!("{}: {name} cell {cell} has inputs {:?} and outputs {:?}, not D and Q", context(), pins.inputs, pins.outputs);
        }
        elements.push((name, cell, clock, clock_pin, pins));
    }

    // side launches, each ending on a pin of the main segment's last stage
    let mut side_wires: Vec<String> = Vec::new();
    let mut side_lines: Vec<String> = Vec::new();
    let mut side_ends: BTreeMap<String, String> = BTreeMap::new();
    for (side, names) in path.sides().iter().zip(side_names(path)) {
        let cell = &side.launch.cell;
        let pins = cell_pins(library, cell).with_context(context)?;
        let [clock_pin] = pins.clocks.as_slice() else {
            bail!("{}: side launch {} cell {cell} has clock pins {:?}, not exactly one", context(), names.launch, pins.clocks);
        };
        if pins.sequential != Some("ff") || pins.inputs.len() != 2 || !pins.inputs.iter().any(|p| p == "D") || pins.outputs != ["Q"] {
            bail!("{}: side launch {} cell {cell} is not a flip-flop with a clock, D and Q alone", context(), names.launch);
        }
        let mut net = output_net(&names.launch);
        let signals = vec![(clock_pin.clone(), "clk".to_string()), ("D".to_string(), side_input(&names.launch)), ("Q".to_string(), net.clone())];
        side_lines.push(instance_line(cell, &names.launch, &pins, &signals));
        side_wires.push(net.clone());
        for (stage, name) in side.stages.iter().zip(&names.stages) {
            net = stage_line(library, stage, name, &net, &BTreeMap::new(), &mut side_wires, &mut side_lines).with_context(context)?;
        }
        side_ends.insert(side.pin.clone(), net);
    }

    // stages, and the net that ends each segment
    let mut wires: Vec<String> = Vec::new();
    let mut lines: Vec<String> = Vec::new();
    let mut segment_ends: Vec<String> = Vec::new();
    for (s, segment) in path.segments.iter().enumerate() {
        let mut net = output_net(&names[s].launch);
        if net != "q" && !wires.contains(&net) {
            wires.push(net.clone());
        }
        let last = segment.stages.len();
        for (j, (stage, name)) in segment.stages.iter().zip(&names[s].stages).enumerate() {
            let joined = if s == 0 && j + 1 == last { side_ends.clone() } else { BTreeMap::new() };
            net = stage_line(library, stage, name, &net, &joined, &mut wires, &mut lines).with_context(context)?;
        }
        segment_ends.push(net);
    }
    wires.extend(side_wires);

    // element connections: each D is the end of the segment that element captures
    let mut element_lines = Vec::new();
    for (name, cell, clock, clock_pin, pins) in &elements {
        let data = match names.iter().position(|n| n.capture == *name) {
            Some(s) => segment_ends[s].clone(),
            None => "d".to_string(),
        };
        let signals = vec![(clock_pin.clone(), clock.to_string()), ("D".to_string(), data), ("Q".to_string(), output_net(name))];
        element_lines.push(instance_line(cell, name, pins, &signals));
    }

    let side_inputs: Vec<String> = side_names(path).iter().map(|n| side_input(&n.launch)).collect();
    let mut inputs: Vec<&str> = match path.scheme {
        Scheme::TwoPhase => vec!["phi1", "phi2"],
        Scheme::FlipFlops | Scheme::Pulsed => vec!["clk", "d"],
        Scheme::Mixed => vec!["phi1", "phi2", "d"],
    };
    inputs.extend(side_inputs.iter().map(String::as_str));
    let mut out = String::new();
    writeln!(out, "// path {} ({}), written by eptick", path.name, path.scheme.name()).unwrap();
    writeln!(out, "module {} ({}, q);", path.name, inputs.join(", ")).unwrap();
    for input in &inputs {
        writeln!(out, "  input {input};").unwrap();
    }
    out.push_str("  output q;\n");
    for wire in &wires {
        writeln!(out, "  wire {wire};").unwrap();
    }
    out.push('\n');
    out.push_str(&element_lines[0]);
    out.push('\n');
    for line in lines.iter().chain(&side_lines) {
        out.push_str(line);
        out.push('\n');
    }
    for line in &element_lines[1..] {
        out.push_str(line);
        out.push('\n');
    }
    out.push_str("endmodule\n");
    Ok(out)
}

/// The arcs of the netlist that the timed path never uses, one a line as OpenSTA lists an
/// unannotated arc: every arc from a tied input, and where the path does not close on itself
/// the last capturing element's own arcs to Q and the first launching element's checks on its
/// D, which the path's data input drives untimed. tcl/sdf_check.tcl allows these, and no
/// other, to go unannotated.
pub fn write_offpath(path: &PathDesc, library: &Group) -> Result<String> {
    let names = instance_names(path);
    let mut out = format!("# arcs of path {} that the timed path never uses, written by eptick\n", path.name);
    for (s, segment) in path.segments.iter().enumerate() {
        for (k, stage) in segment.stages.iter().enumerate() {
            let pins = cell_pins(library, &stage.cell)?;
            for tie in stage.ties.keys() {
                for output in &pins.outputs {
                    writeln!(out, "delay {name}/{tie} -> {name}/{output}", name = names[s].stages[k]).unwrap();
                }
            }
        }
    }
    if path.scheme != Scheme::TwoPhase {
        let (first, last) = (&path.segments[0], names.len() - 1);
        let capture = cell_pins(library, &path.segments[last].capture.cell)?;
        for input in capture.clocks.iter().chain(capture.inputs.iter().filter(|i| capture.sequential == Some("latch") && !capture.clocks.contains(*i))) {
            for output in &capture.outputs {
                writeln!(out, "delay {}/{input} -> {}/{output}", names[last].capture, names[last].capture).unwrap();
            }
        }
        let mut launches = vec![(first.launch.cell.clone(), names[0].launch.clone())];
        launches.extend(path.sides().iter().zip(side_names(path)).map(|(side, n)| (side.launch.cell.clone(), n.launch)));
        for (cell, name) in launches {
            let launch = cell_pins(library, &cell)?;
            for clock in &launch.clocks {
                for data in launch.inputs.iter().filter(|i| !launch.clocks.contains(*i)) {
                    for kind in ["setup", "hold"] {
                        writeln!(out, "{kind} {name}/{clock} -> {name}/{data}").unwrap();
                    }
                }
            }
        }
    }
    Ok(out)
}

/// The path's clocks as SDC, in the library's time unit. The two phases of a loop are
/// symmetric: `phi1` is high from 0 to Tc/2 - tnonoverlap and `phi2` from Tc/2 to
/// Tc - tnonoverlap. A pulsed clock is high for the pulse width from 0.
pub fn write_sdc(path: &PathDesc, scale: &TimeScale) -> Result<String> {
    let time = |seconds: f64| scale.format(seconds);
    let period = path.period;

    let mut out = String::new();
    writeln!(out, "# clocks of path {} ({}), written by eptick", path.name, path.scheme.name()).unwrap();
    writeln!(out, "set_units -time {}", scale.unit).unwrap();
    match (path.scheme, path.nonoverlap, path.pulse_width) {
        (Scheme::FlipFlops, _, _) => {
            writeln!(out, "create_clock -name clk -period {} [get_ports clk]", time(period)).unwrap();
        }
        (Scheme::Pulsed, _, Some(width)) => {
            writeln!(out, "create_clock -name clk -period {} -waveform {{0 {}}} [get_ports clk]", time(period), time(width)).unwrap();
        }
        (Scheme::TwoPhase | Scheme::Mixed, Some(nonoverlap), _) => {
            let half = period / 2.0;
            writeln!(out, "create_clock -name phi1 -period {} -waveform {{0 {}}} [get_ports phi1]", time(period), time(half - nonoverlap)).unwrap();
            writeln!(out, "create_clock -name phi2 -period {} -waveform {{{} {}}} [get_ports phi2]", time(period), time(half), time(period - nonoverlap)).unwrap();
        }
        _ => bail!("SDC of path {}: a {} path without its nonoverlap or pulse width", path.name, path.scheme.name()),
    }
    writeln!(out, "set_clock_transition {} [all_clocks]", time(path.clock_slew)).unwrap();
    if path.capture_delay > 0.0 {
        writeln!(out, "set_clock_latency {} [get_pins capture/CLK]", time(path.capture_delay)).unwrap();
    }
    writeln!(out, "set_clock_uncertainty {} [all_clocks]", time(path.skew)).unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    fn ns() -> TimeScale {
        TimeScale::from_liberty("1ns").unwrap()
    }

    fn flop(name: &str) -> SdfInstance {
        let check = |kind, data_edge, value| TimingCheck { kind, data: "D".into(), data_edge: Some(data_edge), clock: "CLK".into(), clock_edge: Edge::Posedge, value };
        SdfInstance {
            cell: "sky130_fd_sc_hd__dfxtp_1".into(),
            name: name.into(),
            iopaths: vec![IoPath { input: "CLK".into(), input_edge: Some(Edge::Posedge), output: "Q".into(), rise: (2.7134e-10, 2.7901e-10), fall: (2.92e-10, 3.01e-10) }],
            checks: vec![
                check(CheckKind::Setup, Edge::Posedge, 7.0e-11),
                check(CheckKind::Setup, Edge::Negedge, 1.1e-10),
                check(CheckKind::Hold, Edge::Posedge, -3.0e-11),
                check(CheckKind::Hold, Edge::Negedge, -5.0e-11),
            ],
        }
    }

    fn small() -> SdfDesign {
        let inverter = SdfInstance {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            name: "stage1_1".into(),
            iopaths: vec![IoPath { input: "A".into(), input_edge: None, output: "Y".into(), rise: (4.1e-11, 4.4e-11), fall: (2.6e-11, 2.8e-11) }],
            checks: vec![],
        };
        SdfDesign { design: "small".into(), timescale: ns(), instances: vec![flop("launch"), inverter] }
    }

    const SMALL: &str = r#"(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "small")
  (PROGRAM "eptick")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
    (INSTANCE launch)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge CLK) Q (0.271340::0.279010) (0.292000::0.301000))
      )
    )
    (TIMINGCHECK
      (SETUP (posedge D) (posedge CLK) (0.070000::0.070000))
      (SETUP (negedge D) (posedge CLK) (0.110000::0.110000))
      (HOLD (posedge D) (posedge CLK) (-0.030000::-0.030000))
      (HOLD (negedge D) (posedge CLK) (-0.050000::-0.050000))
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE stage1_1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (0.041000::0.044000) (0.026000::0.028000))
      )
    )
  )
)
"#;

    #[test]
    fn a_small_design_writes_exactly() {
        assert_eq!(write_sdf(&small()).unwrap(), SMALL);
    }

    #[test]
    fn times_are_written_in_the_liberty_unit() {
        // 12.5 ps in a 1ns library
        assert_eq!(ns().format(12.5e-12), "0.012500");
        assert_eq!(ns().format(-4.0e-13), "-0.000400");
        assert_eq!(ns().format(-1.0e-22), "0.000000");
        let ps = TimeScale::from_liberty("1ps").unwrap();
        assert_eq!(ps.format(12.5e-12), "12.500");
        let tens = TimeScale::from_liberty("10ps").unwrap();
        assert_eq!(tens.format(12.5e-12), "1.2500");

        let mut design = small();
        design.timescale = ps;
        let text = write_sdf(&design).unwrap();
        assert!(text.contains("(TIMESCALE 1ps)"), "{text}");
        assert!(text.contains("(IOPATH A Y (41.000::44.000) (26.000::28.000))"), "{text}");
    }

    #[test]
    fn an_unknown_time_unit_fails() {
        for unit in ["1us", "2ns", "1 ns", "ns", "", "1nokit"] {
            let error = TimeScale::from_liberty(unit).unwrap_err().to_string();
            assert!(error.contains("is not one of"), "{unit:?}: {error}");
        }
    }

    type Garble = fn(&mut SdfDesign);

    #[test]
    fn garbled_designs_fail() {
        let cases: Vec<(Garble, &str)> = vec![
            (|d| d.instances.clear(), "has no instance"),
            (|d| d.design = String::new(), "empty name"),
            (|d| d.instances[1].name = "stage 1".into(), "not a plain identifier"),
            (|d| d.instances[1].name = "launch".into(), "written twice"),
            (|d| d.instances[1].iopaths.clear(), "neither an IOPATH"),
            (|d| d.instances[1].iopaths[0].rise = (4.4e-11, 4.1e-11), "min 4.4e-11 above max 4.1e-11"),
            (|d| d.instances[1].iopaths[0].fall.1 = f64::NAN, "is not a time"),
            (|d| d.instances[0].checks[3].value = f64::INFINITY, "is not a time"),
            (|d| d.instances[0].checks[3].data_edge = Some(Edge::Posedge), "written twice"),
            (
                |d| {
                    let arc = d.instances[0].iopaths[0].clone();
                    d.instances[0].iopaths.push(arc);
                },
                "written twice",
            ),
            (|d| d.instances[0].cell = String::new(), "empty name"),
        ];
        for (garble, says) in cases {
            let mut design = small();
            garble(&mut design);
            let error = format!("{:#}", write_sdf(&design).unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
    }

    #[test]
    fn min_equal_to_max_passes_and_just_above_fails() {
        let mut design = small();
        design.instances[1].iopaths[0].rise = (4.4e-11, 4.4e-11);
        assert!(write_sdf(&design).is_ok());
        design.instances[1].iopaths[0].rise = (4.4e-11 * (1.0 + 1e-12), 4.4e-11);
        assert!(write_sdf(&design).is_err());
    }

    // pins as the written library has them
    const LIBRARY: &str = r#"library (demo) {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__inv_1") {
    pg_pin ("VGND") { pg_type : "primary_ground"; }
    pg_pin ("VNB") { pg_type : "pwell"; }
    pg_pin ("VPB") { pg_type : "nwell"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "!A"; }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pg_pin ("VGND") { pg_type : "primary_ground"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A) | (!B)"; }
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    pin ("CLK") { direction : "input"; clock : true; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    latch ("IQ","IQ_N") { enable : "GATE"; data_in : "D"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    pin ("D") { direction : "input"; }
    pin ("GATE") { direction : "input"; clock : true; }
    pin ("Q") { direction : "output"; function : "IQ"; }
  }
}
"#;

    fn library() -> Group {
        parse::parse(LIBRARY, "demo.lib").unwrap()
    }

    const FLOP_PATH: &str = r#"
name = "short"
scheme = "flip-flops"
period = 1.0e-9
skew = 2.0e-11
clock_slew = 1.0e-11
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "B", ties = { A = true }, wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
"#;

    const LOOP_PATH: &str = r#"
name = "loop"
scheme = "two-phase"
period = 2.0e-9
skew = 0.0
clock_slew = 1.0e-11
nonoverlap = 5.0e-11
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1" }
stages = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = false }, wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1" }
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1" }
stages = [{ cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1" }
"#;

    #[test]
    fn a_flop_path_netlist_connects_every_pin() {
        let path = PathDesc::parse(FLOP_PATH, "test").unwrap();
        let text = write_verilog(&path, &library()).unwrap();
        let expected = "// path short (flip-flops), written by eptick
module short (clk, d, q);
  input clk;
  input d;
  output q;
  wire launch_q;
  wire stage1_1_y;
  wire stage1_2_y;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__inv_1 stage1_1 (.A(launch_q), .Y(stage1_1_y), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1));
  sky130_fd_sc_hd__nand2_1 stage1_2 (.A(1'b1), .B(stage1_1_y), .Y(stage1_2_y), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(stage1_2_y), .Q(q), .VGND(1'b0), .VPWR(1'b1));
endmodule
";
        assert_eq!(text, expected);
    }

    #[test]
    fn a_chain_of_flip_flops_passes_through_each_one() {
        let second = "[[segments]]\nlaunch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15 }\nstages = [{ cell = \"sky130_fd_sc_hd__inv_1\", pin = \"A\", wire = 1.0e-15 }]\ncapture = { cell = \"sky130_fd_sc_hd__dfxtp_1\" }\n";
        let path = PathDesc::parse(&format!("{FLOP_PATH}{second}"), "test").unwrap();
        let names = instance_names(&path);
        assert_eq!(names[0], SegmentInstances { launch: "launch".into(), stages: vec!["stage1_1".into(), "stage1_2".into()], capture: "flop2".into() });
        assert_eq!(names[1], SegmentInstances { launch: "flop2".into(), stages: vec!["stage2_1".into()], capture: "capture".into() });

        let text = write_verilog(&path, &library()).unwrap();
        let expected = "// path short (flip-flops), written by eptick
module short (clk, d, q);
  input clk;
  input d;
  output q;
  wire launch_q;
  wire stage1_1_y;
  wire stage1_2_y;
  wire flop2_q;
  wire stage2_1_y;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__inv_1 stage1_1 (.A(launch_q), .Y(stage1_1_y), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1));
  sky130_fd_sc_hd__nand2_1 stage1_2 (.A(1'b1), .B(stage1_1_y), .Y(stage1_2_y), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__inv_1 stage2_1 (.A(flop2_q), .Y(stage2_1_y), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1));
  sky130_fd_sc_hd__dfxtp_1 flop2 (.CLK(clk), .D(stage1_2_y), .Q(flop2_q), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(stage2_1_y), .Q(q), .VGND(1'b0), .VPWR(1'b1));
endmodule
";
        assert_eq!(text, expected);

        // flop2 is timed on both sides, so only the ends of the chain and the tie are off the path
        let offpath = write_offpath(&path, &library()).unwrap();
        let lines: Vec<&str> = offpath.lines().skip(1).collect();
        assert_eq!(lines, ["delay stage1_2/A -> stage1_2/Y", "delay capture/CLK -> capture/Q", "setup launch/CLK -> launch/D", "hold launch/CLK -> launch/D"]);
    }

    #[test]
    fn a_two_phase_loop_closes_on_its_first_latch() {
        let path = PathDesc::parse(LOOP_PATH, "test").unwrap();
        let names = instance_names(&path);
        assert_eq!(names[0], SegmentInstances { launch: "launch".into(), stages: vec!["stage1_1".into()], capture: "capture".into() });
        assert_eq!(names[1], SegmentInstances { launch: "capture".into(), stages: vec!["stage2_1".into()], capture: "launch".into() });

        let text = write_verilog(&path, &library()).unwrap();
        assert!(text.contains("module loop (phi1, phi2, q);"), "{text}");
        assert!(!text.contains("input d;"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__dlxtp_1 launch (.D(stage2_1_y), .GATE(phi1), .Q(launch_q),"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__nand2_1 stage1_1 (.A(launch_q), .B(1'b0), .Y(stage1_1_y),"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__dlxtp_1 capture (.D(stage1_1_y), .GATE(phi2), .Q(q),"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__inv_1 stage2_1 (.A(q), .Y(stage2_1_y),"), "{text}");
    }

    #[test]
    fn a_netlist_with_a_pin_left_open_or_a_wrong_cell_fails() {
        for (text, says) in [
            (FLOP_PATH.replace(", ties = { A = true }", ""), "input A is neither on the path nor tied"),
            (FLOP_PATH.replace("ties = { A = true }", "ties = { A = true, C = false }"), "no input C to tie"),
            (FLOP_PATH.replace("pin = \"B\"", "pin = \"Z\""), "has no input Z"),
            (FLOP_PATH.replacen("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1", 1), "not in the library"),
            (FLOP_PATH.replacen("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", 1), "is not a flip-flop"),
            (FLOP_PATH.replacen("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1", 1), "sequential or clocked"),
        ] {
            let path = PathDesc::parse(&text, "test").unwrap();
            let error = format!("{:#}", write_verilog(&path, &library()).unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
    }

    #[test]
    fn a_pin_group_of_two_pins_fails() {
        let text = LIBRARY.replace("pin (\"A\") { direction : \"input\"; }\n    pin (\"Y\")", "pin (\"A\", \"Z\") { direction : \"input\"; }\n    pin (\"Y\")");
        assert_ne!(text, LIBRARY);
        let library = parse::parse(&text, "demo.lib").unwrap();
        let path = PathDesc::parse(FLOP_PATH, "test").unwrap();
        let error = format!("{:#}", write_verilog(&path, &library).unwrap_err());
        assert!(error.contains("not one pin"), "{error}");
    }

    #[test]
    fn a_supply_of_an_unknown_type_fails() {
        let text = LIBRARY.replace("pg_pin (\"VNB\") { pg_type : \"pwell\"; }", "pg_pin (\"VNB\") { pg_type : \"deepnwell\"; }");
        let library = parse::parse(&text, "demo.lib").unwrap();
        let path = PathDesc::parse(FLOP_PATH, "test").unwrap();
        let error = format!("{:#}", write_verilog(&path, &library).unwrap_err());
        assert!(error.contains("pg_type Some(\"deepnwell\")"), "{error}");
    }

    /// FLOP_PATH with its nand's A driven by a side launch through one inverter, and the
    /// capturing clock 200 ps late.
    fn side_path() -> String {
        let side = "[[segments.side]]\nlaunch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15 }\nstages = [{ cell = \"sky130_fd_sc_hd__inv_1\", pin = \"A\", wire = 1.0e-15 }]\nstage = 1\npin = \"A\"\n";
        format!("{}{side}", FLOP_PATH.replace(", ties = { A = true }", "").replace("clock_slew = 1.0e-11", "clock_slew = 1.0e-11\ncapture_delay = 2.0e-10"))
    }

    #[test]
    fn a_side_launch_drives_the_other_input_of_the_last_stage() {
        let path = PathDesc::parse(&side_path(), "test").unwrap();
        assert_eq!(side_names(&path), [SegmentInstances { launch: "side1".into(), stages: vec!["side1_1".into()], capture: "stage1_2".into() }]);
        let text = write_verilog(&path, &library()).unwrap();
        let expected = "// path short (flip-flops), written by eptick
module short (clk, d, side1_d, q);
  input clk;
  input d;
  input side1_d;
  output q;
  wire launch_q;
  wire stage1_1_y;
  wire stage1_2_y;
  wire side1_q;
  wire side1_1_y;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launch_q), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__inv_1 stage1_1 (.A(launch_q), .Y(stage1_1_y), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1));
  sky130_fd_sc_hd__nand2_1 stage1_2 (.A(side1_1_y), .B(stage1_1_y), .Y(stage1_2_y), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__dfxtp_1 side1 (.CLK(clk), .D(side1_d), .Q(side1_q), .VGND(1'b0), .VPWR(1'b1));
  sky130_fd_sc_hd__inv_1 side1_1 (.A(side1_q), .Y(side1_1_y), .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(1'b1));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(stage1_2_y), .Q(q), .VGND(1'b0), .VPWR(1'b1));
endmodule
";
        assert_eq!(text, expected);

        // no tie is left off the path now, and the side flip-flop's D is driven untimed
        let offpath = write_offpath(&path, &library()).unwrap();
        let lines: Vec<&str> = offpath.lines().skip(1).collect();
        assert_eq!(lines, ["delay capture/CLK -> capture/Q", "setup launch/CLK -> launch/D", "hold launch/CLK -> launch/D", "setup side1/CLK -> side1/D", "hold side1/CLK -> side1/D"]);

        // the capturing clock's pin is late by the capture delay
        let sdc = write_sdc(&path, &ns()).unwrap();
        assert!(sdc.contains("set_clock_latency 0.200000 [get_pins capture/CLK]\n"), "{sdc}");
        assert!(!write_sdc(&PathDesc::parse(FLOP_PATH, "test").unwrap(), &ns()).unwrap().contains("latency"));
    }

    #[test]
    fn a_side_launch_on_a_missing_or_tied_pin_fails() {
        let path = PathDesc::parse(&side_path(), "test").unwrap();
        // a pin the stage's cell does not have
        let mut wrong = path.clone();
        wrong.segments[0].side[0].pin = "C".into();
        let error = format!("{:#}", write_verilog(&wrong, &library()).unwrap_err());
        assert!(error.contains("has no input C for a side launch to drive"), "{error}");
        // a pin tied as well, which the reader refuses, fails the writer too
        let mut both = path.clone();
        both.segments[0].stages[1].ties.insert("A".into(), true);
        let error = format!("{:#}", write_verilog(&both, &library()).unwrap_err());
        assert!(error.contains("input A is tied and driven by a side launch"), "{error}");
        // a latch as the side launch
        let mut latch = path;
        latch.segments[0].side[0].launch.cell = "sky130_fd_sc_hd__dlxtp_1".into();
        let error = format!("{:#}", write_verilog(&latch, &library()).unwrap_err());
        assert!(error.contains("side launch side1 cell sky130_fd_sc_hd__dlxtp_1 is not a flip-flop"), "{error}");
    }

    #[test]
    fn clocks_of_each_scheme() {
        let flops = PathDesc::parse(FLOP_PATH, "test").unwrap();
        assert_eq!(
            write_sdc(&flops, &ns()).unwrap(),
            "# clocks of path short (flip-flops), written by eptick\nset_units -time 1ns\n\
             create_clock -name clk -period 1.000000 [get_ports clk]\n\
             set_clock_transition 0.010000 [all_clocks]\nset_clock_uncertainty 0.020000 [all_clocks]\n"
        );

        let pulsed = FLOP_PATH.replace("flip-flops", "pulsed").replace("dfxtp_1", "dlxtp_1").replace("skew =", "pulse_width = 1.5e-10\nskew =");
        let text = write_sdc(&PathDesc::parse(&pulsed, "test").unwrap(), &ns()).unwrap();
        assert!(text.contains("create_clock -name clk -period 1.000000 -waveform {0 0.150000} [get_ports clk]"), "{text}");

        let text = write_sdc(&PathDesc::parse(LOOP_PATH, "test").unwrap(), &ns()).unwrap();
        assert!(text.contains("create_clock -name phi1 -period 2.000000 -waveform {0 0.950000} [get_ports phi1]"), "{text}");
        assert!(text.contains("create_clock -name phi2 -period 2.000000 -waveform {1.000000 1.950000} [get_ports phi2]"), "{text}");
    }
}
