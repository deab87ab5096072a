//! `eptick time`: paths timed against a written library and its contours, the report of
//! every stage and row, and the figures that direct runs and the SDF writer take.

use super::dcalc::Edges;
use super::library::{Library, PushoutSource};
use super::path::{PathDesc, Scheme};
use super::sdf::{instance_names, side_names, CheckKind, Edge as SdfEdge, IoPath, SdfDesign, SdfInstance, TimeScale, TimingCheck};
use super::search::{time_path, PathTiming, PickOutcome, SegmentResult, SlewSource};
use super::walk::{opened_alike, Kind, Mixed, LATCH_SHARE};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// What a direct run of a whole path is compared with. Seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct PathFigures {
    pub name: String,
    /// at the first segment's capturing D, from the launching clock edge's 50 % point, by D's
    /// edge (in a two-phase loop, at the loop's steady state). A launching flip-flop sends at
    /// its clock-to-Q at setup here, tpcq + c, as it does in a direct run whose D changes at
    /// its setup.
    pub arrival_rise: f64,
    pub arrival_fall: f64,
    pub least_period: f64,
    /// two-phase only
    pub least_nonoverlap: Option<f64>,
    /// flip-flop paths with hold to spare: the least period with the setup the contour pick chose
    pub contour_period: Option<f64>,
}

impl PathTiming {
    pub fn figures(&self) -> PathFigures {
        let arrival = self.segments[0].charged_arrival();
        PathFigures {
            name: self.path.name.clone(),
            arrival_rise: arrival.rise,
            arrival_fall: arrival.fall,
            least_period: self.least_period,
            least_nonoverlap: self.least_nonoverlap,
            contour_period: match &self.pick {
                PickOutcome::Picked(pick) => Some(pick.period),
                _ => None,
            },
        }
    }
}

pub fn path_figures(library: &Library, path: &PathDesc) -> Result<PathFigures> {
    Ok(time_path(library, path)?.figures())
}

// timing for the SDF

impl PathTiming {
    /// The path's SDF: every instance's IOPATH values, named as in its netlist, and the setup
    /// and hold the path is timed with (the contour pick's pair where it was made, the
    /// independent pair otherwise). A clock-to-Q IOPATH carries tccq as its minimum and each
    /// edge's own delay as its maximum, with a launching flip-flop's pushout added to the
    /// maximum; a stage carries its one delay of each edge as both.
    pub fn sdf_design(&self, timescale: TimeScale) -> SdfDesign {
        let path = &self.path;
        let names = instance_names(path);
        let mut instances: Vec<SdfInstance> = Vec::new();
        for (k, segment) in self.segments.iter().enumerate() {
            let timing = &segment.timing;
            let charge = segment.charge.map_or(Edges::default(), |c| c.pushout);
            let mut iopaths = vec![IoPath {
                input: timing.launch.clock_pin.clone(),
                input_edge: Some(SdfEdge::Posedge),
                output: timing.launch.output.clone(),
                rise: (segment.tccq, timing.launch.delay.rise + charge.rise),
                fall: (segment.tccq, timing.launch.delay.fall + charge.fall),
            }];
            // a latch that passes D on is charged tpdq + c in a mixed path
            let share = if path.scheme == Scheme::Mixed { 1.0 + LATCH_SHARE } else { 1.0 };
            if let Some(dq) = segment.data_to_q {
                iopaths.push(IoPath {
                    input: timing.launch.data_pin.clone(),
                    input_edge: None,
                    output: timing.launch.output.clone(),
                    rise: (dq.min(), share * dq.rise),
                    fall: (dq.min(), share * dq.fall),
                });
            }
            instance_entry(&mut instances, &names[k].launch, &timing.launch.cell).iopaths.extend(iopaths);

            for (j, stage) in timing.stages.iter().enumerate() {
                instances.push(SdfInstance {
                    cell: stage.cell.clone(),
                    name: names[k].stages[j].clone(),
                    iopaths: vec![IoPath {
                        input: stage.pin.clone(),
                        input_edge: None,
                        output: stage.output.clone(),
                        rise: (stage.delay.rise, stage.delay.rise),
                        fall: (stage.delay.fall, stage.delay.fall),
                    }],
                    checks: vec![],
                });
            }

            // side launches, each ending on an input of the segment's last stage
            for (side, names) in segment.sides.iter().zip(side_names(path)) {
                let timing = &side.timing;
                let charge = side.charge.map_or(Edges::default(), |c| c.pushout);
                instance_entry(&mut instances, &names.launch, &timing.launch.cell).iopaths.push(IoPath {
                    input: timing.launch.clock_pin.clone(),
                    input_edge: Some(SdfEdge::Posedge),
                    output: timing.launch.output.clone(),
                    rise: (side.tccq, timing.launch.delay.rise + charge.rise),
                    fall: (side.tccq, timing.launch.delay.fall + charge.fall),
                });
                let named = names.stages.iter().chain(std::iter::once(&names.capture));
                for (stage, name) in timing.stages.iter().zip(named) {
                    instance_entry(&mut instances, name, &stage.cell).iopaths.push(IoPath {
                        input: stage.pin.clone(),
                        input_edge: None,
                        output: stage.output.clone(),
                        rise: (stage.delay.rise, stage.delay.rise),
                        fall: (stage.delay.fall, stage.delay.fall),
                    });
                }
            }

            let (setup, hold) = self.chosen_pair(k);
            let capture_flop = match &self.mixed {
                Some(mixed) => mixed.elements[k + 1].kind == Kind::FlipFlop,
                None => path.scheme == Scheme::FlipFlops,
            };
            let clock_edge = if capture_flop { SdfEdge::Posedge } else { SdfEdge::Negedge };
            let capture = instance_entry(&mut instances, &names[k].capture, &timing.capture_cell);
            for (kind, values) in [(CheckKind::Setup, setup), (CheckKind::Hold, hold)] {
                for rising in [true, false] {
                    capture.checks.push(TimingCheck {
                        kind,
                        data: timing.capture_pin.clone(),
                        data_edge: Some(if rising { SdfEdge::Posedge } else { SdfEdge::Negedge }),
                        clock: timing.capture_clock.clone(),
                        clock_edge,
                        value: values.get(rising),
                    });
                }
            }
        }
        SdfDesign { design: path.name.clone(), timescale, instances }
    }

    /// Setup and hold by D's edge for segment k, as the path is timed. The pick's hold of each
    /// D edge's pulse is that of the other D edge after the clock, so it is filed under that
    /// edge, as Liberty files a hold.
    pub fn chosen_pair(&self, k: usize) -> (Edges, Edges) {
        let constraints = self.segments[k].constraints;
        match &self.pick {
            PickOutcome::Picked(pick) => {
                let edge = |rising: bool| pick.edges.iter().find(|e| e.rising == rising).expect("both edges picked").chosen;
                let hold = Edges::new(edge(true).hold, edge(false).hold);
                let hold = Edges::new(hold.fall, hold.rise);
                (Edges::new(edge(true).setup, edge(false).setup), hold)
            }
            _ => (constraints.setup, constraints.hold),
        }
    }
}

fn instance_entry<'a>(instances: &'a mut Vec<SdfInstance>, name: &str, cell: &str) -> &'a mut SdfInstance {
    match instances.iter().position(|i| i.name == name) {
        Some(at) => &mut instances[at],
        None => {
            instances.push(SdfInstance { cell: cell.into(), name: name.into(), iopaths: vec![], checks: vec![] });
            instances.last_mut().expect("pushed")
        }
    }
}

// report

fn ps(seconds: f64) -> String {
    if seconds.is_infinite() {
        return if seconds > 0.0 { "+inf".into() } else { "-inf".into() };
    }
    format!("{:.2}", seconds * 1e12)
}

fn pair(edges: Edges, scale: f64) -> String {
    format!("{:.2} / {:.2}", edges.rise * scale, edges.fall * scale)
}

fn short(cell: &str) -> &str {
    cell.strip_prefix(crate::pending::CELL_PREFIX).unwrap_or(cell)
}

fn edge_name(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

/// The stage table and the figures of one segment or side launch.
fn write_segment(out: &mut String, heading: &str, segment: &SegmentResult, mixed: bool) {
    let timing = &segment.timing;
    let _ = writeln!(out, "\n### {heading}\n");
    let _ = writeln!(out, "| stage | cell and arc | input slew ps | load fF | delay ps | output slew ps |\n|---|---|---|---|---|---|");
    let launch = &timing.launch;
    let _ = writeln!(
        out,
        "| launch | {} {} to {} | {} | {} | {} | {} |",
        short(&launch.cell),
        launch.clock_pin,
        launch.output,
        pair(Edges::new(launch.clock_slew, launch.clock_slew), 1e12),
        pair(launch.load, 1e15),
        pair(launch.delay, 1e12),
        pair(launch.slew, 1e12)
    );
    for (j, stage) in timing.stages.iter().enumerate() {
        let _ = writeln!(
            out,
            "| {j} | {} {} to {} | {} | {} | {} | {} |",
            short(&stage.cell),
            stage.pin,
            stage.output,
            pair(stage.slew_in, 1e12),
            pair(stage.load, 1e15),
            pair(stage.delay, 1e12),
            pair(stage.slew_out, 1e12)
        );
    }
    let _ = writeln!(out, "\n| figure | rise / fall | value ps |\n|---|---|---|");
    let (q_rise, q_fall) = (launch.delay.rise, launch.delay.fall);
    let larger = if q_rise >= q_fall { "Q rise" } else { "Q fall" };
    let smaller = if q_rise >= q_fall { "Q fall" } else { "Q rise" };
    let _ = writeln!(out, "| tpcq, the larger clock-to-Q | {larger} | {} |", ps(segment.tpcq));
    let _ = writeln!(out, "| tccq, the smaller clock-to-Q | {smaller} | {} |", ps(segment.tccq));
    if let Some(charge) = segment.charge {
        let slew = match charge.from {
            SlewSource::Given => "the d_slew the path gives",
            SlewSource::Capturing => "the capturing D slews, as in a pipeline of like segments",
            SlewSource::SegmentBefore => "the capturing D slews of the segment before",
        };
        let _ = writeln!(out, "| D slew of the launching flip-flop, from {slew} | {} | |", pair(charge.d_slew, 1e12));
        let _ = writeln!(out, "| setup of the launching flip-flop at that D slew | {} | |", pair(charge.setup, 1e12));
        if charge.measured != charge.pushout {
            let _ = writeln!(out, "| c as measured, below zero where the flip-flop launches before tcq0 at setup | {} | |", pair(charge.measured, 1e12));
            let _ = writeln!(out, "| c as charged, never below zero, since a D that comes earlier launches at tcq0 | {} | |", pair(charge.pushout, 1e12));
        } else {
            let _ = writeln!(out, "| c, the launching flip-flop's pushout at setup, by its D edge (Q's edge) | {} | |", pair(charge.pushout, 1e12));
        }
    }
    if let Some(dq) = segment.data_to_q {
        let _ = writeln!(out, "| tpdq and tcdq, D to Q of the launching latch | {} | {} and {} |", pair(dq, 1e12), ps(dq.max()), ps(dq.min()));
    }
    let _ = writeln!(out, "| stage delays by D's edge: tpd and tcd | {} | {} and {} |", pair(timing.stage_delay, 1e12), ps(segment.tpd), ps(segment.tcd));
    let _ = writeln!(out, "| D slew | {} | |", pair(timing.data_slew, 1e12));
    if mixed {
        let _ = writeln!(out, "| latest arrival at D from the first element's edge, every launch charged | {} | |", pair(segment.charged_arrival(), 1e12));
    } else {
        let _ = writeln!(out, "| arrival at D from the launching clock edge | {} | |", pair(segment.arrival, 1e12));
    }
    if segment.charge.is_some() && !mixed {
        let _ = writeln!(out, "| arrival at D with the launch charged c, as in the SDF | {} | |", pair(segment.charged_arrival(), 1e12));
    }
    let _ = writeln!(out, "| clock-to-Q of the chain ending in each D edge | {} | |", pair(timing.launch_delay, 1e12));
    let _ = writeln!(out, "| setup, independent | {} | |", pair(segment.constraints.setup, 1e12));
    let _ = writeln!(out, "| hold, independent | {} | |", pair(segment.constraints.hold, 1e12));
}

fn write_path(out: &mut String, timed: &PathTiming) {
    let path = &timed.path;
    let _ = writeln!(out, "\n## {}\n", path.name);
    let mut clocking = format!("{}, Tc {} ps, tskew {} ps, clock slew {} ps", path.scheme.name(), ps(path.period), ps(path.skew), ps(path.clock_slew));
    if let Some(nonoverlap) = path.nonoverlap {
        let _ = write!(clocking, ", tnonoverlap {} ps", ps(nonoverlap));
    }
    if let Some(width) = path.pulse_width {
        let _ = write!(clocking, ", tpw {} ps", ps(width));
    }
    if path.capture_delay != 0.0 {
        let _ = write!(clocking, ", the capturing clock {} ps late on the launching one (tdelay)", ps(path.capture_delay));
    }
    let _ = writeln!(out, "{clocking}.");

    for (k, segment) in timed.segments.iter().enumerate() {
        let timing = &segment.timing;
        write_segment(out, &format!("Segment {k}: {} to {}", short(&timing.launch.cell), short(&timing.capture_cell)), segment, path.scheme == Scheme::Mixed);
        for (j, side) in segment.sides.iter().enumerate() {
            let description = &path.segments[k].side[j];
            let heading = format!("Side launch {j}: {} to pin {} of stage {}, then to {}", short(&side.timing.launch.cell), description.pin, description.stage, short(&side.timing.capture_cell));
            write_segment(out, &heading, side, false);
        }
    }

    let _ = writeln!(out, "\n### Rows\n\n| row | inequality | D rise slack ps | D fall slack ps |\n|---|---|---|---|");
    let edges = |values: Edges| format!("{} | {}", ps(values.rise), ps(values.fall));
    match path.scheme {
        Scheme::FlipFlops => {
            let chain = timed.segments.len() > 1;
            let (late, delay) = if path.capture_delay != 0.0 { ("Tc + tdelay", " + tdelay") } else { ("Tc", "") };
            for (k, segment) in timed.segments.iter().enumerate() {
                let which = if chain { format!(", segment {k}") } else { String::new() };
                let _ = writeln!(out, "| max-delay{which} | tpd <= {late} - (tpcq + c + tsetup + tskew) | {} |", edges(segment.setup_slack.unwrap_or_default()));
                for (j, side) in segment.sides.iter().enumerate() {
                    let _ = writeln!(out, "| max-delay, side launch {j} | the same | {} |", edges(side.setup_slack.unwrap_or_default()));
                }
            }
            for (k, segment) in timed.segments.iter().enumerate() {
                let which = if chain { format!(", segment {k}") } else { String::new() };
                let _ = writeln!(out, "| min-delay{which} | tcd >= thold - tccq + tskew{delay} | {} |", edges(segment.hold_slack));
                for (j, side) in segment.sides.iter().enumerate() {
                    let _ = writeln!(out, "| min-delay, side launch {j} | the same | {} |", edges(side.hold_slack));
                }
            }
        }
        Scheme::TwoPhase => {
            let _ = writeln!(
                out,
                "| max-delay, one cycle from Q rise / Q fall at the first latch | tpd1 + tpd2 <= Tc - (tpdq1 + tpdq2) | {} |",
                edges(timed.loop_slack.unwrap_or_default())
            );
            if timed.loop_inverts {
                let _ = writeln!(out, "| max-delay, the mean of the two cycles, as the loop inverts | the same | {} | |", ps(timed.setup_slack));
            }
            for (k, segment) in timed.segments.iter().enumerate() {
                let _ = writeln!(out, "| min-delay, segment {k} | tcd >= thold - tccq - tnonoverlap + tskew | {} |", edges(segment.hold_slack));
            }
        }
        Scheme::Pulsed => {
            let segment = &timed.segments[0];
            let _ = writeln!(
                out,
                "| max-delay, launched from the settled input, so without tpdq | tpd <= Tc - max(tpdq, tpcq + tsetup - tpw + tskew) | {} |",
                edges(segment.setup_slack.unwrap_or_default())
            );
            let _ = writeln!(out, "| min-delay | tcd >= thold - tccq + tpw + tskew | {} |", edges(segment.hold_slack));
        }
        Scheme::Mixed => {
            if let Some(mixed) = &timed.mixed {
                write_mixed_rows(out, timed, mixed);
            }
        }
    }
    for row in &timed.pulse_rows {
        let (phase, table) = if row.high { ("high", "rise_constraint") } else { ("low", "fall_constraint") };
        let (offset, per_period) = super::search::clock_width(path, row.high);
        let clock = match (offset == 0.0, per_period) {
            (_, p) if p == 0.0 => "tpw".to_string(),
            (true, p) => format!("{p} Tc"),
            (false, p) if offset > 0.0 => format!("{p} Tc + {} ps", ps(offset)),
            (false, p) => format!("{p} Tc - {} ps", ps(-offset)),
        };
        let _ = writeln!(
            out,
            "| minimum pulse width, {} {} {phase} | {clock} = {} ps >= {} ps, its {table} at the clock slew | {} | |",
            short(&row.cell),
            row.clock_pin,
            ps(row.width),
            ps(row.least),
            ps(row.slack)
        );
    }
    for (k, segment) in timed.segments.iter().enumerate().filter(|_| path.scheme != Scheme::Mixed) {
        if let [rise, fall] = segment.borrows[..] {
            let _ = writeln!(
                out,
                "| borrow, segment {k} | arrival from the opening edge <= tpw - (tsetup + tskew): D rise {} <= {} ps, {} ps borrowed; D fall {} <= {} ps, {} ps borrowed | {} | {} |",
                ps(rise.arrival),
                ps(rise.bound),
                ps(rise.taken),
                ps(fall.arrival),
                ps(fall.bound),
                ps(fall.taken),
                ps(rise.slack),
                ps(fall.slack)
            );
        } else if let Some(borrow) = segment.borrow {
            let bound = if path.scheme == Scheme::TwoPhase { "Tc/2 - (tsetup + tnonoverlap + tskew)" } else { "tpw - (tsetup + tskew)" };
            let _ = writeln!(
                out,
                "| borrow, segment {k} | arrival {} ps from the opening edge <= {bound} = {} ps, with {} ps borrowed | {} | |",
                ps(borrow.arrival),
                ps(borrow.bound),
                ps(borrow.taken),
                ps(borrow.slack)
            );
        }
    }
    if path.scheme == Scheme::TwoPhase {
        match &timed.walk {
            None => {
                let _ = writeln!(out, "\nThe data come later every cycle, so no borrow is bounded.");
            }
            Some(walk) => {
                for (k, on_data) in walk.on_data.iter().enumerate() {
                    if *on_data {
                        let _ = writeln!(
                            out,
                            "\nSegment {k}'s launching latch sends some data on through D to Q later than its clock-to-Q."
                        );
                    }
                }
            }
        }
    }
    if let (Some(taken), Some((k, _))) = (timed.charge_taken(), timed.worst_flop_row()) {
        let whose = if timed.segments.len() > 1 { format!("Segment {k}'s launching flip-flop") } else { "The launching flip-flop".to_string() };
        let _ = writeln!(
            out,
            "\n{whose}'s pushout takes {} ps of the max-delay slack (c of the worse edge). OpenSTA reading the Liberty alone, whose clock-to-Q is tcq0, reports that much more slack.",
            ps(taken)
        );
    }
    let _ = writeln!(out, "\nThe least period that meets every row is {} ps.", ps(timed.least_period));
    if timed.segments.len() > 1 {
        if let Some(slacks) = timed.setup_slacks_at_least_period() {
            // chain rows at the least period
            let _ = writeln!(out, "\n| row at the least period | D rise slack ps | D fall slack ps | later flip-flop it reaches |\n|---|---|---|---|");
            let count = slacks.len();
            for (k, slack) in slacks.iter().enumerate() {
                let reaches = if k + 1 < count {
                    let at = |yes: bool| if yes { "at setup, launches at tcq0 + c" } else { "with slack, launches from tcq0 to tcq0 + c" };
                    let (rise, fall) = super::search::at_setup(*slack);
                    format!("flip-flop {}: D rise {}; D fall {}", k + 2, at(rise), at(fall))
                } else {
                    format!("flip-flop {}, which launches nothing", k + 2)
                };
                let _ = writeln!(out, "| max-delay, segment {k} | {} | {} | {reaches} |", ps(slack.rise), ps(slack.fall));
            }
        }
    }
    if let Some(mixed) = &timed.mixed {
        write_mixed_walk(out, timed, mixed);
    }
    if let Some(pipeline) = timed.pipeline_period {
        let _ = writeln!(
            out,
            "In a pipeline of like segments, where each latch's D arrives as this capturing D does and may pass through while the latch is open, the whole row with tpdq and the borrowing walk ask for {} ps.",
            ps(pipeline)
        );
    }
    if let Some(nonoverlap) = timed.least_nonoverlap {
        let _ = writeln!(out, "The least nonoverlap that meets both min-delay rows is {} ps (a negative value is an overlap).", ps(nonoverlap));
    }

    match &timed.pick {
        PickOutcome::Picked(pick) => {
            let _ = writeln!(
                out,
                "\n### Contour pick\n\n| D edge | hold the path gives, tccq + tcd - tskew{}, ps | independent setup / hold ps | chosen setup / hold ps | t on the contour | setup slack, independent / chosen, ps | least period, chosen, ps |\n|---|---|---|---|---|---|---|",
                if path.capture_delay != 0.0 { " - tdelay" } else { "" }
            );
            // the worst launch's row on each edge, the side launches included
            let launches = || std::iter::once(&timed.segments[0]).chain(&timed.segments[0].sides);
            let independent = |rising: bool| launches().map(|s| s.setup_slack.unwrap_or_default().get(rising)).fold(f64::INFINITY, f64::min);
            for edge in &pick.edges {
                let _ = writeln!(
                    out,
                    "| {} | {} | {} / {} | {} / {} | {:.4} | {} / {} | {} |",
                    edge_name(edge.rising),
                    ps(edge.available_hold),
                    ps(edge.independent.0),
                    ps(edge.independent.1),
                    ps(edge.chosen.setup),
                    ps(edge.chosen.hold),
                    edge.chosen.t,
                    ps(independent(edge.rising)),
                    ps(edge.setup_slack),
                    ps(edge.period)
                );
            }
            let _ = writeln!(
                out,
                "\nSetup slack with the independent setup {} ps, with the chosen setup {} ps. The chosen setup gives a least period of {} ps.",
                ps(timed.setup_slack),
                ps(pick.setup_slack),
                ps(pick.period)
            );
        }
        PickOutcome::NotPicked(reason) => {
            let _ = writeln!(out, "\nNo contour pick was made, because {reason}.");
        }
        PickOutcome::NotApplicable => {}
    }
}

fn element_name(path: &PathDesc, i: usize) -> String {
    let element = path.elements()[i];
    format!("element {i} ({}, phase {})", short(&element.cell), element.phase.unwrap_or(0))
}

/// The rows of a mixed path, one for each element's max-delay figure and its hold.
fn write_mixed_rows(out: &mut String, timed: &PathTiming, mixed: &Mixed) {
    let path = &timed.path;
    let edges = |values: Edges| format!("{} | {}", ps(values.rise), ps(values.fall));
    for (i, visit) in mixed.visits.iter().enumerate().skip(1) {
        let name = element_name(path, i);
        if let Some(slack) = visit.setup_slack {
            let _ = writeln!(out, "| setup, {name} | arrival <= edge - (tsetup + tskew), no borrowing | {} |", edges(slack));
        }
        if let Some([rise, fall]) = visit.borrows {
            let _ = writeln!(
                out,
                "| borrow, {name} | arrival from the opening edge <= Tc/2 - (tsetup + tnonoverlap + tskew), D rise {} <= {} ps, D fall {} <= {} ps | {} | {} |",
                ps(rise.arrival),
                ps(rise.bound),
                ps(fall.arrival),
                ps(fall.bound),
                ps(rise.slack),
                ps(fall.slack)
            );
        }
    }
    for (i, visit) in mixed.visits.iter().enumerate().skip(1) {
        let name = element_name(path, i);
        let back = if mixed.elements[i].kind == Kind::Latch { "the closing edge one period back" } else { "the rising edge one period back" };
        if let Some(slack) = visit.hold_slack {
            let _ = writeln!(out, "| min-delay, {name} | earliest arrival >= {back} + thold + tskew | {} |", edges(slack));
        }
    }
}

/// The walk of a mixed path element by element, its least periods and the charge on each
/// pass through a latch.
fn write_mixed_walk(out: &mut String, timed: &PathTiming, mixed: &Mixed) {
    let path = &timed.path;
    let _ = writeln!(
        out,
        "\n### Walk\n\nTimes are from the first element's edge. Each element captures on the first opening (latch) or rising \
         (flip-flop) edge of its phase after the edge of the element before it. The charged pushout is what each Q edge's \
         latest departure carries beyond tcq0 or tpdq.\n"
    );
    let _ = writeln!(
        out,
        "| element | edge ps | closes ps | latest arrival D rise / fall ps | earliest arrival D rise / fall ps | borrow D rise / fall ps | charged pushout Q rise / fall ps | departure Q rise / fall ps | max-delay slack ps | min-delay slack ps |\n|---|---|---|---|---|---|---|---|---|---|"
    );
    let last = mixed.visits.len() - 1;
    for (i, visit) in mixed.visits.iter().enumerate() {
        let kind = mixed.elements[i].kind;
        let (charged, depart) = if i == last { (String::new(), String::new()) } else { (pair(visit.charged, 1e12), pair(visit.depart, 1e12)) };
        let slack = match (visit.setup_slack, visit.borrows) {
            (Some(setup), _) => ps(setup.min()),
            (None, Some([rise, fall])) => ps(rise.slack.min(fall.slack)),
            _ => String::new(),
        };
        let _ = writeln!(
            out,
            "| {} {} | {} | {} | {} | {} | {} | {charged} | {depart} | {slack} | {} |",
            element_name(path, i),
            kind.name(),
            ps(visit.edge),
            visit.close.map_or(String::new(), ps),
            visit.late.map_or(String::new(), |e| pair(e, 1e12)),
            visit.early.map_or(String::new(), |e| pair(e, 1e12)),
            visit.borrows.map_or(String::new(), |[rise, fall]| format!("{} / {}", ps(rise.taken), ps(fall.taken))),
            visit.hold_slack.map_or(String::new(), |h| ps(h.min()))
        );
    }
    let _ = writeln!(
        out,
        "\nThe plateau's end, the latest D arrival at which a latch's D-to-Q is still within 2 ps of tpdq, is not measured, so every \
         pass through a latch's D is charged tpdq + c, with c {:.0} % of tpdq. That is an upper bound. With tpdq alone the least \
         period would be {} ps, so the bound costs {} ps of it.",
        LATCH_SHARE * 100.0,
        ps(mixed.plain_period),
        ps(timed.least_period - mixed.plain_period)
    );
    if !opened_alike(&mixed.elements) {
        let _ = writeln!(
            out,
            "A latch on this path is on the same phase as the element before it. OpenSTA would open it on that element's own edge, where the walk takes its next opening a period later, and a multicycle setup on that segment would move every later latch of the path as well, so no SDF is written for this path."
        );
    }
    match mixed.bound_period {
        Some(period) => {
            let _ = writeln!(out, "The first capturing latch borrows exactly up to its bound at a period of {} ps.", ps(period));
        }
        None => {
            let _ = writeln!(out, "No latch captures on this path, so none borrows.");
        }
    }
}

/// A path with its timing, or the reason it could not be timed.
pub type Timed = (PathDesc, Result<PathTiming>);

pub fn report(library: &Library, results: &[Timed]) -> String {
    let mut out = String::from("# Path timing\n\n");
    let _ = writeln!(
        out,
        "Tables from {}, contours from {}. Each stage lists rise / fall values: input slews by the input net's edge, \
         loads, delays and output slews by the output's edge. Every row is worked for each D edge with the numbers of \
         the chain of edges that ends in it: the clock-to-Q of the Q edge that becomes that D edge, the stage delays \
         along the chain, and the constraints of that D edge at its own slew. tpcq and tccq are listed as the larger \
         and the smaller of the two clock-to-Q edges, and tpd and tcd as the slower and the faster chain. The borrow \
         bounds take the larger setup of the two D edges. Arrivals are from the launching clock edge's 50 % point \
         with the launching element sending on its clock, except in a two-phase loop, where they are those of the \
         loop's steady state at the path's period. A launching latch's output slew is taken from its clock-to-Q \
         table in every case. A launching flip-flop is charged its clock-to-Q at setup in the max-delay rows and the \
         least period, tpcq + c, with c its pushout from {} at the clock slew and its own D slew. Latch launches \
         are not charged. In a chain of flip-flop segments each capturing flip-flop launches the next segment, \
         charged at the D slews of the segment before, each segment's rows are worked on their own, and the worst \
         row is the path's. A mixed path of flip-flops and two-phase latches is walked element by element from the \
         first element's edge, and there a latch that passes its D on is charged tpdq + c.\n",
        library.source,
        library.contour_source.as_deref().unwrap_or("nowhere"),
        match &library.pushout_source {
            PushoutSource::Read(file) => file.as_str(),
            PushoutSource::Unreadable { file, .. } => file.as_str(),
            PushoutSource::None => "nowhere",
        }
    );
    let _ = writeln!(
        out,
        "| path | scheme | Tc ps | max-delay slack ps | of it taken by the launch pushout ps | min-delay slack ps | borrow slack ps | least period ps | least nonoverlap ps | contour setup slack ps | rows |\n|---|---|---|---|---|---|---|---|---|---|---|"
    );
    for (path, result) in results {
        match result {
            Ok(timed) => {
                let contour = match &timed.pick {
                    PickOutcome::Picked(pick) => ps(pick.setup_slack),
                    _ => String::new(),
                };
                let _ = writeln!(
                    out,
                    "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {contour} | {} |",
                    path.name,
                    path.scheme.name(),
                    ps(path.period),
                    ps(timed.setup_slack),
                    timed.charge_taken().map_or(String::new(), ps),
                    ps(timed.hold_slack),
                    timed.borrow_slack().map_or(String::new(), ps),
                    ps(timed.least_period),
                    timed.least_nonoverlap.map_or(String::new(), ps),
                    if timed.passes() { "met" } else { "violated" }
                );
            }
            Err(_) => {
                let _ = writeln!(out, "| {} | {} | {} | | | | | | | | not timed |", path.name, path.scheme.name(), ps(path.period));
            }
        }
    }
    for (path, result) in results {
        match result {
            Ok(timed) => write_path(&mut out, timed),
            Err(error) => {
                let _ = writeln!(out, "\n## {}\n\nNot timed: {error:#}.", path.name);
            }
        }
    }
    out
}

pub fn summary_line(path: &PathDesc, result: &Result<PathTiming>) -> String {
    match result {
        Ok(timed) => {
            let mut line = format!("{}: max-delay slack {} ps", path.name, ps(timed.setup_slack));
            let charge = timed.worst_launch().and_then(|launch| launch.charge);
            if let (Some(taken), Some(charge)) = (timed.charge_taken(), charge) {
                let _ = write!(line, " (launch pushout c {} ps for Q rise / fall, {} ps of it taken)", pair(charge.pushout, 1e12), ps(taken));
            }
            let _ = write!(line, ", min-delay slack {} ps", ps(timed.hold_slack));
            if let Some(slack) = timed.borrow_slack() {
                let _ = write!(line, ", borrow slack {} ps", ps(slack));
            }
            let _ = write!(line, ", least period {} ps", ps(timed.least_period));
            if let Some(nonoverlap) = timed.least_nonoverlap {
                let _ = write!(line, ", least nonoverlap {} ps", ps(nonoverlap));
            }
            if let PickOutcome::Picked(pick) = &timed.pick {
                let _ = write!(line, ", contour setup slack {} ps (period {} ps)", ps(pick.setup_slack), ps(pick.period));
            }
            if let Some(mixed) = &timed.mixed {
                let _ = write!(line, " (tpdq + c on every pass through a latch adds {} ps to it)", ps(timed.least_period - mixed.plain_period));
                if let Some(period) = mixed.bound_period {
                    let _ = write!(line, ", first latch at its bound at {} ps", ps(period));
                }
            }
            line.push_str(if timed.passes() { ", every row met" } else { ", rows violated" });
            line
        }
        Err(error) => format!("{}: not timed: {error:#}", path.name),
    }
}

pub struct Arguments {
    pub lib: PathBuf,
    pub contours: PathBuf,
    /// pushouts.csv beside the contours unless `--pushouts` names another
    pub pushouts: PathBuf,
    pub paths: Vec<PathBuf>,
}

impl Arguments {
    pub fn parse(build: &Path, args: &[String]) -> Result<Arguments> {
        let mut lib = crate::output::library_path(build);
        let mut contours = crate::output::contours_path(build);
        let mut pushouts = None;
        let mut paths = Vec::new();
        let mut args = args.iter();
        while let Some(arg) = args.next() {
            match arg.as_str() {
                "--lib" => lib = args.next().context("--lib needs a file")?.into(),
                "--contours" => contours = args.next().context("--contours needs a file")?.into(),
                "--pushouts" => pushouts = Some(PathBuf::from(args.next().context("--pushouts needs a file")?)),
                other if other.starts_with("--") => bail!("eptick time: unknown option {other}"),
                other => paths.push(PathBuf::from(other)),
            }
        }
        if paths.is_empty() {
            bail!("eptick time: no path description is given");
        }
        let pushouts = pushouts.unwrap_or_else(|| pushouts_beside(&contours));
        Ok(Arguments { lib, contours, pushouts, paths })
    }
}

/// The pushouts.csv in the folder of a contours.csv, where the library writer puts both.
pub fn pushouts_beside(contours: &Path) -> PathBuf {
    contours.with_file_name("pushouts.csv")
}

/// Reads the library and the path descriptions and times every path. The report covers
/// every path; a path that cannot be timed is in it with its error.
pub fn command(build: &Path, args: &[String]) -> Result<(String, Vec<Timed>)> {
    let arguments = Arguments::parse(build, args)?;
    let library = Library::load(&arguments.lib, &arguments.contours, &arguments.pushouts)?;
    let paths = arguments.paths.iter().map(|p| PathDesc::load(p)).collect::<Result<Vec<_>>>()?;
    let results: Vec<Timed> = paths
        .into_iter()
        .map(|p| {
            let timed = time_path(&library, &p);
            (p, timed)
        })
        .collect();
    write_sdf_files(build, &arguments.lib, &results)?;
    Ok((report(&library, &results), results))
}

/// For each timed path, `build/sdf/NAME.sdf` with the Verilog, the SDC and the arrival at the
/// D of the netlist's `capture` instance in the library's time unit (the later D edge) that
/// tcl/sdf_check.tcl reads.
/// The arrival carries the launching flip-flop's pushout, as the IOPATH maximum does.
/// A path that could not be timed gets none, and its error stands in the report.
pub fn write_sdf_files(build: &Path, lib: &Path, results: &[Timed]) -> Result<()> {
    let folder = build.join("sdf");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let group = crate::liberty::parse::read(lib)?;
    let unit = group.simple("time_unit").with_context(|| format!("{}: the library gives no time_unit", lib.display()))?;
    let scale = super::sdf::TimeScale::from_liberty(unit)?;
    for (path, timed) in results {
        let Ok(timing) = timed else { continue };
        if timing.mixed.as_ref().is_some_and(|m| !super::walk::opened_alike(&m.elements)) {
            continue;
        }
        let design = timing.sdf_design(scale.clone());
        let arrival = match &timing.mixed {
            Some(m) => super::walk::sta_arrival(&m.clocking, &m.elements, &m.visits).max(),
            None => {
                let end = &timing.segments[timing.endpoint_segment()];
                std::iter::once(end).chain(&end.sides).map(|s| s.charged_arrival().max()).fold(f64::NEG_INFINITY, f64::max)
            }
        };
        let write = |ext: &str, text: String| -> Result<()> {
            let file = folder.join(format!("{}.{ext}", path.name));
            std::fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))
        };
        write("sdf", super::sdf::write_sdf(&design)?)?;
        write("v", super::sdf::write_verilog(path, &group)?)?;
        write("sdc", super::sdf::write_sdc(path, &scale)?)?;
        write("offpath", super::sdf::write_offpath(path, &group)?)?;
        write("arrival", format!("{}\n", scale.format(arrival)))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::super::library::{parse_library, tests::LIBRARY, tests::PUSHOUTS};
    use super::*;

    const PS: f64 = 1e-12;

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-6 * PS
    }

    const CSV: &str = "cell,pin,edge,clock_slew_ps,data_slew_ps,setup_ps,hold_ps,kind
dff,D,rise,10.0000,10.0000,40.0000,160.0000,visited
dff,D,rise,10.0000,10.0000,60.0000,40.0000,visited
dff,D,rise,10.0000,10.0000,120.0000,-30.0000,visited
dff,D,rise,10.0000,100.0000,60.0000,170.0000,visited
dff,D,rise,10.0000,100.0000,80.0000,50.0000,visited
dff,D,rise,10.0000,100.0000,140.0000,-20.0000,visited
dff,D,fall,10.0000,10.0000,90.0000,150.0000,visited
dff,D,fall,10.0000,10.0000,100.0000,30.0000,visited
dff,D,fall,10.0000,10.0000,160.0000,-40.0000,visited
dff,D,fall,10.0000,100.0000,100.0000,160.0000,visited
dff,D,fall,10.0000,100.0000,110.0000,40.0000,visited
dff,D,fall,10.0000,100.0000,170.0000,-30.0000,visited
";

    const PATH: &str = r#"
name = "short"
scheme = "flip-flops"
period = 1.0e-9
skew = 2.0e-11
clock_slew = 1.0e-11
[[segments]]
launch = { cell = "dff", wire = 1.0e-15 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dff" }
"#;

    fn library() -> Library {
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        library.add_contours(CSV, "demo.csv").unwrap();
        library.add_pushouts(PUSHOUTS, "demo_pushouts.csv").unwrap();
        library
    }

    #[test]
    fn a_flip_flop_path_end_to_end() {
        let library = library();
        let path = PathDesc::parse(PATH, "test").unwrap();
        let timed = time_path(&library, &path).unwrap();
        let segment = &timed.segments[0];

        // c by hand, on the 10 ps clock slew's own row of the pushouts, between the data
        // slews of 10 and 50 ps. The launching flip-flop takes the capturing D slews.
        let slew = segment.timing.data_slew;
        assert!([slew.rise, slew.fall].iter().all(|s| *s > 10.0 * PS && *s < 50.0 * PS), "{slew:?}");
        let c_rise = 7.0 * PS + (slew.rise - 10.0 * PS) / 4.0 * 0.05;
        let c_fall = 6.0 * PS + (slew.fall - 10.0 * PS) / 4.0 * 0.02;
        let charge = segment.charge.unwrap();
        assert!(near(charge.pushout.rise, c_rise) && near(charge.pushout.fall, c_fall) && charge.from == SlewSource::Capturing, "{charge:?}");
        // the launching flip-flop is the capturing cell at the same D slews, so its setup is the capture's
        assert_eq!(charge.setup, segment.constraints.setup);

        // The inverter makes D rise of Q fall, so D rise is charged the launching flip-flop's
        // D fall pushout, and D fall its D rise pushout.
        assert!(segment.timing.inverting);
        let c = Edges::new(c_fall, c_rise);
        let overhead = |d: bool| segment.launch_for(d) + c.get(d) + segment.constraints.setup.get(d) + path.skew + segment.timing.stage_delay.get(d);
        let expected = (path.period - overhead(true)).min(path.period - overhead(false));
        assert!(near(timed.setup_slack, expected), "{:e} {expected:e}", timed.setup_slack);
        let least = overhead(true).max(overhead(false));
        assert!(near(timed.least_period, least), "{:e} {least:e}", timed.least_period);
        let worse = if path.period - overhead(true) <= path.period - overhead(false) { c.rise } else { c.fall };
        assert!(near(timed.charge_taken().unwrap(), worse));
        assert!(timed.hold_slack > 0.0);
        let PickOutcome::Picked(pick) = &timed.pick else { panic!("{:?}", timed.pick) };
        for edge in &pick.edges {
            let d = edge.rising;
            // the pulse's trailing edge, the other D edge, gives the hold
            assert!(near(edge.available_hold, segment.launch_for(!d) + segment.timing.stage_delay.get(!d) - path.skew));
            assert!(edge.chosen.hold <= edge.available_hold);
            assert!(near(edge.period, segment.launch_for(d) + c.get(d) + edge.chosen.setup + path.skew + segment.timing.stage_delay.get(d)));
        }
        let figures = timed.figures();
        assert_eq!(figures.contour_period, Some(pick.period));
        let charged = segment.charged_arrival();
        assert_eq!((figures.arrival_rise, figures.arrival_fall), (charged.rise, charged.fall));
        assert!(near(charged.rise, segment.arrival.rise + c_fall) && near(charged.fall, segment.arrival.fall + c_rise));

        // the SDF values: launch, one stage, capture with four checks; the clock-to-Q maximum
        // carries c of Q's own edge and the minimum stays tccq
        let sdf = timed.sdf_design(TimeScale::from_liberty("1ns").unwrap());
        let names: Vec<&str> = sdf.instances.iter().map(|i| i.name.as_str()).collect();
        assert_eq!(names, ["launch", "stage1_1", "capture"]);
        let clock_to_q = &sdf.instances[0].iopaths[0];
        let delay = segment.timing.launch.delay;
        assert!(clock_to_q.rise.0 == segment.tccq && near(clock_to_q.rise.1, delay.rise + c_rise), "{clock_to_q:?}");
        assert!(clock_to_q.fall.0 == segment.tccq && near(clock_to_q.fall.1, delay.fall + c_fall), "{clock_to_q:?}");
        assert_eq!(sdf.instances[2].checks.len(), 4);

        let text = report(&library, &[(path.clone(), Ok(timed.clone()))]);
        assert!(text.contains("| short | flip-flops |") && text.contains("### Contour pick"), "{text}");
        assert!(text.contains("tpd <= Tc - (tpcq + c + tsetup + tskew)") && text.contains("from the capturing D slews"), "{text}");
        assert!(text.contains(&format!("pushout takes {} ps", ps(worse))), "{text}");
        let line = summary_line(&path, &Ok(timed));
        assert!(line.contains(&format!("{} ps of it taken", ps(worse))), "{line}");
    }

    #[test]
    fn a_given_launching_d_slew_sets_the_charge() {
        // 100 ps is a third of the way from 50 to 200 ps: 8.0 ps for D rise, 6.4333 ps for D fall
        let given = PATH.replace("wire = 1.0e-15 }\n", "wire = 1.0e-15, d_slew = 1.0e-10 }\n");
        let path = PathDesc::parse(&given, "test").unwrap();
        let timed = time_path(&library(), &path).unwrap();
        let charge = timed.segments[0].charge.unwrap();
        assert!(charge.from == SlewSource::Given && near(charge.pushout.rise, 8.0 * PS) && near(charge.pushout.fall, (6.2 + 0.7 / 3.0) * PS), "{charge:?}");
        let text = report(&library(), &[(path, Ok(timed))]);
        assert!(text.contains("from the d_slew the path gives | 100.00 / 100.00 |"), "{text}");

        // past the grid's last data slew
        let path = PathDesc::parse(&PATH.replace("wire = 1.0e-15 }\n", "wire = 1.0e-15, d_slew = 2.0001e-10 }\n"), "test").unwrap();
        let error = format!("{:#}", time_path(&library(), &path).unwrap_err());
        assert!(error.contains("charge for Q rise") && error.contains("not extrapolated"), "{error}");
    }

    const CHAIN: &str = r#"
name = "chain"
scheme = "flip-flops"
period = 1.0e-9
skew = 2.0e-11
clock_slew = 1.0e-11
[[segments]]
launch = { cell = "dff", wire = 1.0e-15 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dff" }
[[segments]]
launch = { cell = "dff", wire = 2.0e-15 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }, { cell = "inv", pin = "A", wire = 1.0e-15 }, { cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dff" }
[[segments]]
launch = { cell = "dff", wire = 1.0e-15 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }, { cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dff" }
"#;

    #[test]
    fn a_chain_is_worked_segment_by_segment() {
        let path = PathDesc::parse(CHAIN, "test").unwrap();
        let timed = time_path(&library(), &path).unwrap();
        assert_eq!(timed.segments.len(), 3);

        // each segment's own row, each later launch charged at the D slews of the one before
        let mut least: f64 = 0.0;
        for (k, segment) in timed.segments.iter().enumerate() {
            let charge = segment.charge.unwrap();
            if k == 0 {
                assert_eq!((charge.from, charge.d_slew), (SlewSource::Capturing, segment.timing.data_slew));
            } else {
                assert_eq!((charge.from, charge.d_slew), (SlewSource::SegmentBefore, timed.segments[k - 1].timing.data_slew));
            }
            let overhead = |d: bool| segment.launch_for(d) + segment.charge_for(d) + segment.constraints.setup.get(d) + path.skew + segment.timing.stage_delay.get(d);
            let slack = segment.setup_slack.unwrap();
            assert!(near(slack.rise, path.period - overhead(true)) && near(slack.fall, path.period - overhead(false)), "segment {k}: {slack:?}");
            least = least.max(overhead(true)).max(overhead(false));
        }

        // three stages make segment 1 the worst, and its row sets the least period
        let worst = timed.segments.iter().map(|s| s.setup_slack.unwrap().min()).fold(f64::INFINITY, f64::min);
        assert!(near(timed.setup_slack, worst) && near(timed.setup_slack, timed.segments[1].setup_slack.unwrap().min()));
        assert!(near(timed.least_period, least), "{:e} {least:e}", timed.least_period);
        let (k, rising) = timed.worst_flop_row().unwrap();
        assert_eq!(k, 1);
        assert!(near(timed.charge_taken().unwrap(), timed.segments[1].charge_for(rising)));
        assert!(matches!(&timed.pick, PickOutcome::NotPicked(why) if why.contains("chain")), "{:?}", timed.pick);

        // at the least period only segment 1's worse D edge sits at setup, at flip-flop 3
        let at_least = timed.setup_slacks_at_least_period().unwrap();
        assert!(near(at_least[1].get(rising), 0.0) && at_least[1].get(!rising) > 1.0 * PS, "{at_least:?}");
        assert!(at_least[0].min() > 1.0 * PS && at_least[2].min() > 1.0 * PS, "{at_least:?}");
        assert_eq!(timed.later_flops_at_setup(), vec![(false, false), (rising, !rising)]);
        let text = report(&library(), &[(path.clone(), Ok(timed.clone()))]);
        let at = |yes: bool| if yes { "at setup, launches at tcq0 + c" } else { "with slack, launches from tcq0 to tcq0 + c" };
        let line = format!("flip-flop 3: D rise {}; D fall {} |", at(rising), at(!rising));
        assert!(text.contains(&line), "{line:?} not in {text}");
        assert!(text.contains("| max-delay, segment 2 |") && text.contains("flip-flop 4, which launches nothing |"), "{text}");
        for line in ["| max-delay, segment 2 |", "| min-delay, segment 0 |", "from the capturing D slews of the segment before", "Segment 1's launching flip-flop's pushout takes"] {
            assert!(text.contains(line), "{line:?} not in {text}");
        }

        // the SDF runs launch, flop2, flop3, capture, and the arrival file is at capture's D
        let sdf = timed.sdf_design(TimeScale::from_liberty("1ns").unwrap());
        let names: Vec<&str> = sdf.instances.iter().map(|i| i.name.as_str()).collect();
        assert_eq!(names, ["launch", "stage1_1", "flop2", "stage2_1", "stage2_2", "stage2_3", "flop3", "stage3_1", "stage3_2", "capture"]);
        assert!(sdf.instances[2].iopaths.len() == 1 && sdf.instances[2].checks.len() == 4);
        let folder = std::env::temp_dir().join(format!("eptick-chain-arrival-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let lib = folder.join("demo.lib");
        std::fs::write(&lib, LIBRARY).unwrap();
        let last = timed.segments[2].charged_arrival().max();
        assert!((last - timed.segments[0].charged_arrival().max()).abs() > 1.0 * PS);
        write_sdf_files(&folder, &lib, &[(path, Ok(timed))]).unwrap();
        let written = std::fs::read_to_string(folder.join("sdf/chain.arrival")).unwrap();
        std::fs::remove_dir_all(&folder).ok();
        assert!((written.trim().parse::<f64>().unwrap() * 1e-9 - last).abs() < 1e-6 * 1e-9, "{written} {last:e}");
    }

    #[test]
    fn a_flip_flop_launch_without_pushouts_fails_and_a_latch_launch_is_not_charged() {
        let mut bare = parse_library(LIBRARY, "demo.lib").unwrap();
        bare.add_contours(CSV, "demo.csv").unwrap();
        let path = PathDesc::parse(PATH, "test").unwrap();
        let error = format!("{:#}", time_path(&bare, &path).unwrap_err());
        assert!(error.contains("no pushouts.csv is read") && error.contains("charge for Q rise"), "{error}");
        bare.read_pushouts(Path::new("tests/cases/paths/nokit_pushouts.csv")).unwrap();
        let error = format!("{:#}", time_path(&bare, &path).unwrap_err());
        assert!(error.contains("nokit_pushouts.csv cannot be read"), "{error}");

        // a pulsed latch launch needs none, and its SDF maximum is its own clock-to-Q
        let text = LOOP.replace("two-phase", "pulsed").replace("nonoverlap = 5.0e-11", "pulse_width = 1.5e-10");
        let pulsed = PathDesc::parse(&text[..text.rfind("[[segments]]").unwrap()], "test").unwrap();
        let timed = time_path(&bare, &pulsed).unwrap();
        let segment = &timed.segments[0];
        assert!(segment.charge.is_none() && timed.charge_taken().is_none());
        assert_eq!(segment.charged_arrival(), segment.arrival);
        let sdf = timed.sdf_design(TimeScale::from_liberty("1ns").unwrap());
        let clock_to_q = &sdf.instances[0].iopaths[0];
        assert_eq!((clock_to_q.rise.1, clock_to_q.fall.1), (segment.timing.launch.delay.rise, segment.timing.launch.delay.fall));
        assert!(!summary_line(&pulsed, &Ok(timed)).contains("pushout"));
    }

    #[test]
    fn a_pushout_below_zero_is_charged_as_none() {
        // every D fall pushout below zero, as at slow clock edges; D rise as before
        let negative: String = PUSHOUTS.lines().map(|line| if line.contains(",fall,") { format!("{},-{}\n", &line[..line.rfind(',').unwrap()], &line[line.rfind(',').unwrap() + 1..]) } else { format!("{line}\n") }).collect();
        let mut library = parse_library(LIBRARY, "demo.lib").unwrap();
        library.add_contours(CSV, "demo.csv").unwrap();
        library.add_pushouts(&negative, "demo_pushouts.csv").unwrap();
        let path = PathDesc::parse(PATH, "test").unwrap();
        let timed = time_path(&library, &path).unwrap();
        let charge = timed.segments[0].charge.unwrap();
        assert!(charge.measured.fall < 0.0 && charge.pushout.fall == 0.0, "{charge:?}");
        assert!(charge.measured.rise > 0.0 && charge.pushout.rise == charge.measured.rise, "{charge:?}");
        let report = report(&library, &[(path.clone(), Ok(timed.clone()))]);
        assert!(report.contains("| c as measured, below zero") && report.contains("| c as charged, never below zero"), "{report}");

        // the same path with every pushout positive charges more on Q fall, and no less on Q rise
        let plain = time_path(&self::library(), &path).unwrap();
        assert!(plain.segments[0].charge.unwrap().pushout.fall > 0.0);
        assert_eq!(plain.segments[0].charge.unwrap().pushout.rise, charge.pushout.rise);
    }

    #[test]
    fn the_arrival_file_carries_the_charge() {
        let folder = std::env::temp_dir().join(format!("eptick-arrival-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let lib = folder.join("demo.lib");
        std::fs::write(&lib, LIBRARY).unwrap();
        let path = PathDesc::parse(PATH, "test").unwrap();
        let timed = time_path(&library(), &path).unwrap();
        let charged = timed.segments[0].charged_arrival().max();
        let plain = timed.segments[0].arrival.max();
        write_sdf_files(&folder, &lib, &[(path, Ok(timed))]).unwrap();
        let written = std::fs::read_to_string(folder.join("sdf/short.arrival")).unwrap();
        std::fs::remove_dir_all(&folder).ok();
        let written: f64 = written.trim().parse().unwrap();
        assert!((written * 1e-9 - charged).abs() < 1e-6 * 1e-9 && charged - plain > 5.0 * PS, "{written} {charged:e} {plain:e}");
    }

    /// The demo nand with an arc from B as well, a little faster than the one from A.
    fn library_with_nand_b() -> Library {
        let arc_b = r#"function : "!(A&B)";
            timing () {
                related_pin : "B";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.025, 0.045", "0.035, 0.060"); }
                cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.027, 0.043", "0.037, 0.057"); }
                rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.012, 0.044", "0.020, 0.060"); }
                fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.005"); values ("0.008, 0.028", "0.014, 0.040"); }
            }"#;
        library_with("function : \"!(A&B)\";", arc_b)
    }

    /// dff through `main` inverters into nand A, dff through `side` inverters into nand B,
    /// the nand's Y the capturing dff's D.
    fn knee(main: usize, side: usize, delay: f64) -> PathDesc {
        let inverters = |count: usize| "{ cell = \"inv\", pin = \"A\", wire = 1.0e-15 }, ".repeat(count);
        let text = format!(
            "name = \"knee\"\nscheme = \"flip-flops\"\nperiod = 1.0e-9\nskew = 1.0e-11\nclock_slew = 1.0e-11\ncapture_delay = {delay:e}\n\
             [[segments]]\nlaunch = {{ cell = \"dff\", wire = 1.0e-15 }}\nstages = [{}{{ cell = \"nand\", pin = \"A\", wire = 1.0e-15 }}]\ncapture = {{ cell = \"dff\" }}\n\
             [[segments.side]]\nlaunch = {{ cell = \"dff\", wire = 2.0e-15 }}\nstages = [{}]\nstage = {main}\npin = \"B\"\n",
            inverters(main),
            inverters(side).trim_end_matches(", ")
        );
        PathDesc::parse(&text, "test").unwrap()
    }

    #[test]
    fn a_side_launch_gives_the_hold_when_faster_and_the_setup_when_slower() {
        let library = library_with_nand_b();
        let delay = 40.0 * PS;
        // the side faster (no inverter against two), then slower (three against none)
        for (main, side, side_slower) in [(2, 0, false), (0, 3, true)] {
            let path = knee(main, side, delay);
            let timed = time_path(&library, &path).unwrap();
            let segment = &timed.segments[0];
            let [side_launch] = segment.sides.as_slice() else { panic!("{:?}", segment.sides) };
            assert_eq!(side_launch.timing.stages.len(), side + 1);
            assert_eq!(side_launch.timing.stages[side].pin, "B");
            let slow_arrival = |s: &SegmentResult| s.arrival.max();
            assert_eq!(slow_arrival(side_launch) > slow_arrival(segment), side_slower);

            // each launch's rows by hand, with the delay taken in both
            for launch in [segment, side_launch] {
                let t = &launch.timing;
                let c = |d: bool| launch.charge_for(d);
                let setup = launch.setup_slack.unwrap();
                let hold = launch.hold_slack;
                for d in [true, false] {
                    let row = path.period + delay - (t.launch_delay.get(d) + c(d) + launch.constraints.setup.get(d) + path.skew) - t.stage_delay.get(d);
                    assert!(near(setup.get(d), row), "{:e} {row:e}", setup.get(d));
                    let min = t.launch_delay.get(d) + t.stage_delay.get(d) - (launch.constraints.hold.get(d) + path.skew + delay);
                    assert!(near(hold.get(d), min), "{:e} {min:e}", hold.get(d));
                }
            }

            // the worst of both launches is the path's, the slower one's setup and the faster one's hold
            let (slow, fast) = if side_slower { (side_launch, segment) } else { (segment, side_launch) };
            assert!(near(timed.setup_slack, slow.setup_slack.unwrap().min()) && timed.setup_slack < fast.setup_slack.unwrap().min());
            assert!(near(timed.hold_slack, fast.hold_slack.min()) && timed.hold_slack < slow.hold_slack.min());
            assert!(std::ptr::eq(timed.worst_launch().unwrap(), slow));
            let taken = charge_taken_by_hand(slow);
            assert!(near(timed.charge_taken().unwrap(), taken));

            // the least period: the slower launch's row less the delay, or the pulse widths
            let row = by_hand_period(slow, path.skew) - delay;
            let pulses = timed.pulse_rows.iter().map(|r| r.least / 0.5).fold(0.0, f64::max);
            assert!(near(timed.least_period, row.max(pulses)), "{:e} {row:e} {pulses:e}", timed.least_period);

            // The pick: the pulse's leading edge from the slower launch at its D slew, the
            // other D edge of the faster one ending it after the clock.
            let PickOutcome::Picked(pick) = &timed.pick else { panic!("{:?}", timed.pick) };
            for edge in &pick.edges {
                let (d, after) = (edge.rising, !edge.rising);
                let available = fast.timing.launch_delay.get(after) + fast.timing.stage_delay.get(after) - path.skew - delay;
                assert!(near(edge.available_hold, available), "{:e} {available:e}", edge.available_hold);
                assert!(edge.chosen.hold <= edge.available_hold + 1e-6 * PS);
                assert_eq!(edge.independent, (slow.constraints.setup.get(d), fast.constraints.hold.get(after)));
                let set = library.contour("dff", "D", if d { "rise" } else { "fall" }).unwrap();
                let (setup, _) = set.lookup(path.clock_slew, slow.timing.data_slew.get(d), edge.chosen.t).unwrap();
                assert!(near(edge.chosen.setup, setup));
                let period = slow.timing.launch_delay.get(d) + slow.charge_for(d) + edge.chosen.setup + path.skew + slow.timing.stage_delay.get(d) - delay;
                assert!(near(edge.period, period), "{:e} {period:e}", edge.period);
            }

            // the report names the side launch, the delay and both rows
            let text = report(&library, &[(path.clone(), Ok(timed.clone()))]);
            for words in ["Side launch 0: dff to pin B of stage", "40.00 ps late on the launching one", "tpd <= Tc + tdelay - (tpcq", "max-delay, side launch 0", "min-delay, side launch 0", "tccq + tcd - tskew - tdelay"] {
                assert!(text.contains(words), "{words:?} not in {text}");
            }

            // the SDF carries the side flip-flop and the nand's arc from B
            let sdf = timed.sdf_design(TimeScale::from_liberty("1ns").unwrap());
            assert!(sdf.instances.iter().any(|i| i.name == "side1"));
            let nand = sdf.instances.iter().find(|i| i.name == format!("stage1_{}", main + 1)).unwrap();
            let inputs: Vec<&str> = nand.iopaths.iter().map(|p| p.input.as_str()).collect();
            assert_eq!(inputs, ["A", "B"]);
            let (setup, hold) = timed.chosen_pair(0);
            let chosen = |rising: bool| pick.edges.iter().find(|e| e.rising == rising).unwrap().chosen;
            assert_eq!((setup.rise, setup.fall), (chosen(true).setup, chosen(false).setup));
            assert_eq!((hold.rise, hold.fall), (chosen(false).hold, chosen(true).hold));
        }

        // the delay in both signs: 40 ps more setup slack and 40 ps less hold slack than none
        let late = time_path(&library, &knee(2, 0, delay)).unwrap();
        let none = time_path(&library, &knee(2, 0, 0.0)).unwrap();
        assert!(near(late.setup_slack - none.setup_slack, delay) && near(none.hold_slack - late.hold_slack, delay));
    }

    #[test]
    fn a_side_launch_is_held_to_its_own_pulse_width() {
        // a copy of dff whose clock must stay high 300 ps at a 10 ps slew, as the side launch
        let start = LIBRARY.find("    cell (dff) {").unwrap();
        let end = start + LIBRARY[start..].find("\n    }\n").unwrap() + 7;
        let copy = LIBRARY[start..end].replace("cell (dff)", "cell (dff2)").replace("values (\"0.100, 0.170\")", "values (\"0.300, 0.370\")");
        let text = format!("{}{copy}{}", &LIBRARY[..end], &LIBRARY[end..]);
        let arc_b = library_with_nand_b().cells["nand"].clone();
        let mut library = parse_library(&text, "demo.lib").unwrap();
        library.cells.insert("nand".into(), arc_b);
        library.add_contours(CSV, "demo.csv").unwrap();
        let body: String = PUSHOUTS.lines().skip(1).map(|line| format!("{}\n", line.replacen("dff,", "dff2,", 1))).collect();
        library.add_pushouts(&format!("{PUSHOUTS}{body}"), "demo_pushouts.csv").unwrap();

        let mut path = knee(2, 0, 0.0);
        let plain = time_path(&library, &path).unwrap();
        assert!(plain.pulse_rows.iter().all(|r| r.cell == "dff"));
        path.segments[0].side[0].launch.cell = "dff2".into();
        let timed = time_path(&library, &path).unwrap();
        let high = timed.pulse_rows.iter().find(|r| r.cell == "dff2" && r.high).unwrap();
        assert!(near(high.least, 300.0 * PS) && near(high.slack, 200.0 * PS), "{high:?}");
        assert!(near(timed.least_period, 600.0 * PS), "{:e}", timed.least_period);
        let PickOutcome::Picked(pick) = &timed.pick else { panic!("{:?}", timed.pick) };
        assert!(near(pick.period, 600.0 * PS));
    }

    fn charge_taken_by_hand(launch: &SegmentResult) -> f64 {
        let slack = launch.setup_slack.unwrap();
        launch.charge_for(slack.rise <= slack.fall)
    }

    fn by_hand_period(launch: &SegmentResult, skew: f64) -> f64 {
        let t = &launch.timing;
        [true, false].iter().map(|&d| t.launch_delay.get(d) + launch.charge_for(d) + launch.constraints.setup.get(d) + skew + t.stage_delay.get(d)).fold(f64::NEG_INFINITY, f64::max)
    }

    #[test]
    fn a_side_launch_the_library_cannot_time_fails() {
        // the demo nand has no arc from B
        let error = format!("{:#}", time_path(&library(), &knee(2, 0, 0.0)).unwrap_err());
        assert!(error.contains("side 0") && error.contains("no combinational arc from B"), "{error}");
        // a latch as the side launch
        let mut path = knee(2, 0, 0.0);
        path.segments[0].side[0].launch.cell = "dlat".into();
        let error = format!("{:#}", time_path(&library_with_nand_b(), &path).unwrap_err());
        assert!(error.contains("is not a rising-edge flip-flop"), "{error}");
    }

    #[test]
    fn a_path_the_library_cannot_time_fails() {
        let library = library();
        let path = PathDesc::parse(&PATH.replace("cell = \"inv\"", "cell = \"nokit_inv\""), "test").unwrap();
        let error = format!("{:#}", time_path(&library, &path).unwrap_err());
        assert!(error.contains("has no cell nokit_inv"), "{error}");
        // a clock slew outside the contours' traced slews stops the pick
        let mut slow = PathDesc::parse(PATH, "test").unwrap();
        slow.clock_slew = 50.0 * PS;
        let error = format!("{:#}", time_path(&library, &slow).unwrap_err());
        assert!(error.contains("contour pick") && error.contains("not extrapolated"), "{error}");
        // a latch scheme on flip-flops
        let wrong = PathDesc::parse(&PATH.replace("flip-flops", "pulsed").replace("skew =", "pulse_width = 1.5e-10\nskew ="), "test").unwrap();
        let error = format!("{:#}", time_path(&library, &wrong).unwrap_err());
        assert!(error.contains("is not a latch"), "{error}");
    }

    const LOOP: &str = r#"
name = "loop"
scheme = "two-phase"
period = 2.0e-9
skew = 1.0e-11
clock_slew = 1.0e-11
nonoverlap = 5.0e-11
[[segments]]
launch = { cell = "dlat", wire = 1.0e-15 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }, { cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dlat" }
[[segments]]
launch = { cell = "dlat", wire = 1.0e-15 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dlat" }
"#;

    fn library_with(from: &str, to: &str) -> Library {
        assert!(LIBRARY.contains(from), "{from}");
        let mut library = parse_library(&LIBRARY.replacen(from, to, 1), "demo.lib").unwrap();
        library.add_contours(CSV, "demo.csv").unwrap();
        library.add_pushouts(PUSHOUTS, "demo_pushouts.csv").unwrap();
        library
    }

    #[test]
    fn clock_pulses_against_their_minimum_widths() {
        // flip-flops: each phase is Tc/2; at a 10 ps clock slew the dff asks 100 ps high and
        // 130 ps low, so at 1 ns the slacks are 400 ps and 370 ps
        let path = PathDesc::parse(PATH, "test").unwrap();
        let timed = time_path(&library(), &path).unwrap();
        let slacks: Vec<(bool, f64)> = timed.pulse_rows.iter().map(|r| (r.high, r.slack)).collect();
        assert_eq!(slacks.len(), 2);
        assert!(slacks.iter().any(|&(h, s)| h && (s - 400.0 * PS).abs() < 1e-6 * PS), "{slacks:?}");
        assert!(slacks.iter().any(|&(h, s)| !h && (s - 370.0 * PS).abs() < 1e-6 * PS), "{slacks:?}");

        // a low pulse of 200 ps sets the least period at 400 ps, past the rows' own, and 0.1 ps
        // less fails on that row alone
        let wide = library_with("values (\"0.130, 0.180\")", "values (\"0.200, 0.250\")");
        let timed = time_path(&wide, &path).unwrap();
        assert!((timed.least_period - 400.0 * PS).abs() < 1e-6 * PS, "{:e}", timed.least_period);
        let mut fast = path.clone();
        fast.period = timed.least_period;
        assert!(time_path(&wide, &fast).unwrap().passes());
        fast.period = 399.9 * PS;
        let at = time_path(&wide, &fast).unwrap();
        assert!(!at.passes() && at.setup_slack > 0.0 && at.pulse_rows.iter().any(|r| (r.slack + 0.05 * PS).abs() < 1e-6 * PS));

        // pulsed: the high pulse is the pulse width itself, against dlat's 120 ps
        let text = LOOP.replace("two-phase", "pulsed").replace("nonoverlap = 5.0e-11", "pulse_width = 1.5e-10");
        let mut pulsed = PathDesc::parse(&text[..text.rfind("[[segments]]").unwrap()], "test").unwrap();
        let timed = time_path(&library(), &pulsed).unwrap();
        let [row] = &timed.pulse_rows[..] else { panic!("{:?}", timed.pulse_rows) };
        assert!(row.high && (row.slack - 30.0 * PS).abs() < 1e-6 * PS && timed.passes());
        pulsed.pulse_width = Some(119.9 * PS);
        let timed = time_path(&library(), &pulsed).unwrap();
        assert!(!timed.passes() && (timed.pulse_rows[0].slack + 0.1 * PS).abs() < 1e-6 * PS);

        // two-phase: each phase is high for Tc/2 less the nonoverlap, so 600 ps asks 1.3 ns
        let path = PathDesc::parse(LOOP, "test").unwrap();
        let before = time_path(&library(), &path).unwrap().least_period;
        let slow = library_with("values (\"0.120, 0.175\")", "values (\"0.600, 0.650\")");
        let timed = time_path(&slow, &path).unwrap();
        assert!((timed.least_period - before.max(1300.0 * PS)).abs() < 1e-6 * PS, "{:e} {before:e}", timed.least_period);
        assert!(before < 1300.0 * PS);
    }

    #[test]
    fn a_missing_minimum_pulse_width_fails() {
        let text = LIBRARY.replacen("timing_type : min_pulse_width;", "timing_type : min_pulse_width_off;", 1);
        let library = parse_library(&text, "demo.lib").unwrap();
        let error = format!("{:#}", time_path(&library, &PathDesc::parse(PATH, "test").unwrap()).unwrap_err());
        assert!(error.contains("no min_pulse_width arc"), "{error}");
    }

    #[test]
    fn a_two_phase_loop_end_to_end() {
        let library = library();
        let path = PathDesc::parse(LOOP, "test").unwrap();
        let timed = time_path(&library, &path).unwrap();
        // three inverters: the loop inverts, so the row is the mean of the two cycles
        let cycles = timed.loop_slack.unwrap();
        assert!(timed.loop_inverts && (timed.setup_slack - 0.5 * (cycles.rise + cycles.fall)).abs() < 1e-6 * PS);
        // at 2 ns both latches send on their clocks, so the steady state is the clock-launched chain
        assert_eq!(timed.walk.as_ref().unwrap().on_data, [false, false]);
        for segment in &timed.segments {
            let chain = segment.timing.arrival();
            assert!((segment.arrival.rise - chain.rise).abs() < 1e-6 * PS && (segment.arrival.fall - chain.fall).abs() < 1e-6 * PS);
        }
        assert!(cycles.rise != cycles.fall);

        // at the least nonoverlap the worse min-delay row has no slack left, and 0.1 ps less fails
        let least = timed.least_nonoverlap.unwrap();
        let mut tight = path.clone();
        tight.nonoverlap = Some(least);
        assert!(time_path(&library, &tight).unwrap().hold_slack.abs() < 1e-6 * PS);
        tight.nonoverlap = Some(least - 0.1 * PS);
        assert!((time_path(&library, &tight).unwrap().hold_slack + 0.1 * PS).abs() < 1e-6 * PS);

        // at the least period some row has no slack left, and just under it one fails
        let mut fast = path.clone();
        fast.period = timed.least_period;
        let at = time_path(&library, &fast).unwrap();
        let tightest = at.setup_slack.min(at.borrow_slack().unwrap());
        assert!(tightest >= 0.0 && tightest < 1e-3 * PS, "{tightest:e}");
        fast.period = timed.least_period - 0.1 * PS;
        assert!(!time_path(&library, &fast).unwrap().passes());

        // both latches and both segments' stages appear in the SDF values
        let names: Vec<String> = timed.sdf_design(TimeScale::from_liberty("1ns").unwrap()).instances.iter().map(|i| i.name.clone()).collect();
        assert_eq!(names, ["launch", "stage1_1", "stage1_2", "capture", "stage2_1"]);
    }

    #[test]
    fn a_pulsed_path_end_to_end() {
        let library = library();
        let text = LOOP.replace("two-phase", "pulsed").replace("nonoverlap = 5.0e-11", "pulse_width = 1.5e-10");
        let text = &text[..text.rfind("[[segments]]").unwrap()];
        let path = PathDesc::parse(text, "test").unwrap();
        let timed = time_path(&library, &path).unwrap();
        let segment = &timed.segments[0];
        // the max-delay row by hand from the segment's figures, edge by edge: the settled input
        // is launched on the clock, so tpdq has no part in it
        let row = |d: bool| path.period - (segment.launch_for(d) + segment.constraints.setup.get(d) - 150.0 * PS + path.skew) - segment.timing.stage_delay.get(d);
        assert!((timed.setup_slack - row(true).min(row(false))).abs() < 1e-6 * PS);
        assert!(timed.least_period < path.period && timed.passes());
        // each edge's borrow: its arrival from the capturing latch's opening against its bound
        let bound = |d: bool| 150.0 * PS - (segment.constraints.setup.get(d) + path.skew);
        for (borrow, d) in segment.borrows.iter().zip([true, false]) {
            assert!((borrow.arrival - (segment.arrival.get(d) - path.period)).abs() < 1e-6 * PS);
            assert!((borrow.slack - (bound(d) - borrow.arrival)).abs() < 1e-6 * PS);
        }
        // at the least period the worse edge has no slack left, and 0.1 ps less fails
        let mut fast = path.clone();
        fast.period = timed.least_period;
        let at = time_path(&library, &fast).unwrap();
        assert!(at.setup_slack >= 0.0 && at.setup_slack < 1e-3 * PS, "{:e}", at.setup_slack);
        fast.period -= 0.1 * PS;
        assert!(!time_path(&library, &fast).unwrap().passes());
        // a pipeline of like segments takes the whole row, so it needs no less
        let pipeline = timed.pipeline_period.unwrap();
        assert!(pipeline >= timed.least_period);
        let whole = |d: bool| segment.data_to_q_for(d).unwrap().max(segment.launch_for(d) + segment.constraints.setup.get(d) - 150.0 * PS + path.skew) + segment.timing.stage_delay.get(d);
        assert!((pipeline - whole(true).max(whole(false))).abs() < 1e-3 * PS, "{pipeline:e}");
    }

    const MIXED: &str = r#"
name = "mixed"
scheme = "mixed"
period = 2.0e-9
skew = 1.0e-11
clock_slew = 1.0e-11
nonoverlap = 5.0e-11
[[segments]]
launch = { cell = "dff", wire = 1.0e-15, phase = 1 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dlat", phase = 2 }
[[segments]]
launch = { cell = "dlat", wire = 1.0e-15, phase = 2 }
stages = [{ cell = "inv", pin = "A", wire = 1.0e-15 }]
capture = { cell = "dff", phase = 1 }
"#;

    #[test]
    fn a_mixed_path_end_to_end() {
        let library = library();
        let path = PathDesc::parse(MIXED, "test").unwrap();
        let timed = time_path(&library, &path).unwrap();
        let mixed = timed.mixed.as_ref().unwrap();
        assert_eq!(mixed.visits.len(), 3);
        // the latch opens half a period after the flip-flop's edge and the flip-flop a period
        assert!(near(mixed.visits[1].edge, 1000.0 * PS) && near(mixed.visits[2].edge, 2000.0 * PS));
        // each segment's charged arrival is the walk's latest arrival, from the first edge
        for (k, segment) in timed.segments.iter().enumerate() {
            let late = mixed.visits[k + 1].late.unwrap();
            let charged = segment.charged_arrival();
            assert!(near(charged.rise, late.rise) && near(charged.fall, late.fall), "{k}: {charged:?} {late:?}");
        }
        // the first segment carries the launching flip-flop's c on the Q edge behind each D edge
        let first = &timed.segments[0];
        let c = first.charge.unwrap().pushout;
        assert!(near(mixed.visits[1].late.unwrap().fall - first.timing.arrival().fall, c.rise));
        assert!(timed.passes() && timed.least_period < path.period && timed.least_period >= mixed.plain_period);
        assert_eq!(timed.endpoint_segment(), 1);

        // the report gives every element with its arrival, borrow, charge and slack
        let text = report(&library, &[(path.clone(), Ok(timed.clone()))]);
        for says in ["### Walk", "element 1 (dlat, phase 2) latch", "borrow, element 1 (dlat, phase 2)", "setup, element 2 (dff, phase 1)", "min-delay, element 2", "is not measured, so every pass", "borrows exactly up to its bound"] {
            assert!(text.contains(says), "{says:?} not in the report");
        }

        // at the least period some row is used up, and 0.1 ps less fails one
        let mut fast = path.clone();
        fast.period = timed.least_period;
        assert!(time_path(&library, &fast).unwrap().passes());
        fast.period -= 0.1 * PS;
        let failing = time_path(&library, &fast);
        assert!(failing.as_ref().map_or(true, |t| !t.passes()));
    }

    #[test]
    fn a_mixed_path_gets_an_sdf_only_where_opensta_opens_its_latches_as_the_walk_does() {
        let folder = std::env::temp_dir().join(format!("eptick-mixed-sdf-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let lib = folder.join("demo.lib");
        std::fs::write(&lib, LIBRARY).unwrap();
        let library = library();
        let path = PathDesc::parse(MIXED, "test").unwrap();
        let timed = time_path(&library, &path).unwrap();
        let mixed = timed.mixed.clone().unwrap();
        let expected = crate::calc::walk::sta_arrival(&mixed.clocking, &mixed.elements, &mixed.visits).max();
        // the same path with its latch on phase 1, as the flip-flop before it
        let text = MIXED.replace("cell = \"dlat\", phase = 2", "cell = \"dlat\", phase = 1").replace("cell = \"dlat\", wire = 1.0e-15, phase = 2", "cell = \"dlat\", wire = 1.0e-15, phase = 1").replace("name = \"mixed\"", "name = \"same\"");
        let same = PathDesc::parse(&text, "test").unwrap();
        let timed_same = time_path(&library, &same).unwrap();
        assert!(report(&library, &[(same.clone(), Ok(timed_same.clone()))]).contains("no SDF is written for this path"));
        write_sdf_files(&folder, &lib, &[(path, Ok(timed)), (same, Ok(timed_same))]).unwrap();
        let read = |name: &str| std::fs::read_to_string(folder.join("sdf").join(name));
        let (verilog, sdc, arrival) = (read("mixed.v").unwrap(), read("mixed.sdc").unwrap(), read("mixed.arrival").unwrap());
        let none = read("same.sdf").is_err();
        std::fs::remove_dir_all(&folder).ok();
        assert!(verilog.contains("module mixed (phi1, phi2, d, q);") && verilog.contains("dlat flop2 (") && verilog.contains("(phi2)"), "{verilog}");
        assert!(sdc.contains("-name phi1") && sdc.contains("-name phi2"), "{sdc}");
        assert!((arrival.trim().parse::<f64>().unwrap() * 1e-9 - expected).abs() < 1e-6 * 1e-9, "{arrival} {expected:e}");
        assert!(none);
    }

    #[test]
    fn a_mixed_path_the_walk_cannot_time_fails_with_its_element() {
        let library = library();
        let path = PathDesc::parse(&MIXED.replacen("phase = 1 }", "phase = 2 }", 1), "test");
        // the launching flip-flop on phase 2 (the capture's phase is 2 as well, so the chain joins)
        let error = format!("{:#}", time_path(&library, &path.unwrap()).unwrap_err());
        assert!(error.contains("element 0 (dff, phase 2): a flip-flop takes phase 1's rising edge"), "{error}");
        let first = PathDesc::parse(&MIXED.replacen("cell = \"dff\", wire = 1.0e-15, phase = 1", "cell = \"dlat\", wire = 1.0e-15, phase = 1, d_slew = 3e-11", 1), "test").unwrap();
        let error = format!("{:#}", time_path(&library, &first).unwrap_err());
        assert!(error.contains("element 0 (dlat, phase 1)") && error.contains("launches its settled D on its clock"), "{error}");
        // a latch past its bound at the path's period
        let mut short = PathDesc::parse(MIXED, "test").unwrap();
        short.period = 0.3e-9;
        let error = format!("{:#}", time_path(&library, &short).unwrap_err());
        assert!(error.contains("element 1 (dlat, phase 2): D rise arrives") && error.contains("past its borrow bound"), "{error}");
        // a clock slew outside the clock-to-Q table
        let mut slow = PathDesc::parse(MIXED, "test").unwrap();
        slow.clock_slew = 5.0 * PS;
        let error = format!("{:#}", time_path(&library, &slow).unwrap_err());
        assert!(error.contains("segment 0") && error.contains("not extrapolated"), "{error}");
        // no pushouts for the launching flip-flop
        let bare = parse_library(LIBRARY, "demo.lib").unwrap();
        let error = format!("{:#}", time_path(&bare, &PathDesc::parse(MIXED, "test").unwrap()).unwrap_err());
        assert!(error.contains("element 0 (dff, phase 1)") && error.contains("no pushouts.csv is read"), "{error}");
    }

    #[test]
    fn the_committed_cases_against_the_committed_library() {
        let committed = Path::new("lib/eptick_tt_025C_1v80.lib");
        let error = format!("{:#}", Library::load(committed, Path::new("tests/cases/paths/nokit_contours.csv"), Path::new("tests/cases/paths/nokit_pushouts.csv")).unwrap_err());
        assert!(error.contains("cannot read"), "{error}");

        // no contours or pushouts are committed, so the flip-flop paths stop at the charge
        let library = super::super::library::read_library(committed).unwrap();
        for name in ["ff_chain", "ff_long", "ff_short", "mixed_phase2", "mixed_section", "pulsed", "two_phase_loop"] {
            let path = PathDesc::load(Path::new(&format!("tests/cases/paths/{name}.toml"))).unwrap();
            match (path.scheme, time_path(&library, &path)) {
                (Scheme::FlipFlops | Scheme::Mixed, Err(error)) => assert!(format!("{error:#}").contains("no pushouts.csv is read"), "{error:#}"),
                (Scheme::FlipFlops | Scheme::Mixed, Ok(_)) => panic!("{name} was timed with no pushouts"),
                (_, result) => assert!(result.is_ok(), "{name}: {:#}", result.unwrap_err()),
            }
        }
    }

    #[test]
    fn options() {
        let build = Path::new("b");
        let args: Vec<String> = ["--lib", "x.lib", "p.toml"].iter().map(|s| s.to_string()).collect();
        let parsed = Arguments::parse(build, &args).unwrap();
        assert_eq!((parsed.lib, parsed.contours), (PathBuf::from("x.lib"), PathBuf::from("b/lib/tt/contours.csv")));
        assert_eq!(parsed.pushouts, PathBuf::from("b/lib/tt/pushouts.csv"));
        let strings = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
        let parsed = Arguments::parse(build, &strings(&["--contours", "other/c.csv", "p.toml"])).unwrap();
        assert_eq!(parsed.pushouts, PathBuf::from("other/pushouts.csv"));
        let parsed = Arguments::parse(build, &strings(&["--contours", "other/c.csv", "--pushouts", "mine.csv", "p.toml"])).unwrap();
        assert_eq!(parsed.pushouts, PathBuf::from("mine.csv"));
        assert!(Arguments::parse(build, &strings(&["p.toml", "--pushouts"])).is_err());
        assert!(Arguments::parse(build, &[]).is_err());
        assert!(Arguments::parse(build, &["--lib".to_string()]).is_err());
        assert!(Arguments::parse(build, &["--slack".to_string(), "p.toml".to_string()]).is_err());
    }
}
