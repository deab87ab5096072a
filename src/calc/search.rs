//! The sequencing inequalities of flip-flops, two-phase latches and pulsed latches, each a
//! slack from plain numbers, with time borrowing, the least working period and the
//! contour pick. `time_path` gathers the numbers of one path from its timed segments and
//! works every row. A launching flip-flop is charged its clock-to-Q at setup, tpcq plus its
//! pushout c, because in a pipeline at zero slack it captured its own D at setup. A chain of
//! flip-flop segments is worked segment by segment, and its worst row is the path's.

use super::dcalc::{arc_timing, constraint, min_pulse_width, sequencer, time_segment, Edges, SegmentTiming, Sequencer};
use super::library::Library;
use super::path::{PathDesc, Scheme};
use anyhow::{bail, Context, Result};

// flip-flops

/// Max-delay: tpd <= Tc - (tpcq + c + tsetup + tskew), c the launching flip-flop's pushout.
pub fn flip_flop_setup_slack(period: f64, tpcq: f64, pushout: f64, tsetup: f64, tskew: f64, tpd: f64) -> f64 {
    period - (tpcq + pushout + tsetup + tskew) - tpd
}

/// One segment of a flip-flop chain in plain numbers, each by D's edge at its capturing
/// flip-flop: the clock-to-Q and pushout of the chain of edges that ends there, the setup, and
/// the stage delays.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FlopStage {
    pub tcq: Edges,
    pub pushout: Edges,
    pub setup: Edges,
    pub tpd: Edges,
}

/// The charged max-delay row of every segment of a chain, by D's edge.
pub fn chain_setup_slacks(period: f64, skew: f64, stages: &[FlopStage]) -> Vec<Edges> {
    stages
        .iter()
        .map(|s| by_edge(|d| flip_flop_setup_slack(period, s.tcq.get(d), s.pushout.get(d), s.setup.get(d), skew, s.tpd.get(d))))
        .collect()
}

/// The worst row of a chain as (segment, D rising, slack); the earlier segment and D rise on
/// a tie.
pub fn worst_row(slacks: &[Edges]) -> Option<(usize, bool, f64)> {
    let mut worst: Option<(usize, bool, f64)> = None;
    for (k, slack) in slacks.iter().enumerate() {
        for rising in [true, false] {
            let value = slack.get(rising);
            if worst.is_none_or(|w| value < w.2) {
                worst = Some((k, rising, value));
            }
        }
    }
    worst
}

/// The least period at which every segment's charged max-delay row holds.
pub fn chain_least_period(skew: f64, start: f64, stages: &[FlopStage]) -> Result<f64> {
    least_period(0.0, start, |tc| chain_setup_slacks(tc, skew, stages).iter().all(|s| s.min() >= 0.0))
}

/// A D edge whose charged max-delay row has no more slack than this at the least period
/// reaches its capturing flip-flop at setup there. A D 1 ps early takes about 1 ps off the
/// pushout, well inside the bound the clock-to-Q is held to.
pub const AT_SETUP: f64 = 1e-12;

/// Whether each D edge of a chain's segment reaches its capturing flip-flop at setup, given
/// that segment's rows at the least period; (D rising, D falling).
pub fn at_setup(slack: Edges) -> (bool, bool) {
    (slack.rise <= AT_SETUP, slack.fall <= AT_SETUP)
}

/// The max-delay row with the capturing clock `delay` late on the launching one:
/// tpd <= Tc + delay - (tpcq + c + tsetup + tskew).
pub fn delayed_setup_slack(period: f64, delay: f64, tpcq: f64, pushout: f64, tsetup: f64, tskew: f64, tpd: f64) -> f64 {
    flip_flop_setup_slack(period + delay, tpcq, pushout, tsetup, tskew, tpd)
}

/// The min-delay row with the capturing clock `delay` late: tcd >= thold - tccq + tskew +
/// delay, so the hold the path gives is tccq + tcd - tskew - delay.
pub fn delayed_hold_slack(thold: f64, tccq: f64, tskew: f64, delay: f64, tcd: f64) -> f64 {
    flip_flop_hold_slack(thold, tccq, tskew + delay, tcd)
}

/// The least period of the max-delay rows of `stages` with the capturing clock `delay` late,
/// never below zero; the pulse-width rows raise it where they bind.
pub fn delayed_least_period(skew: f64, delay: f64, start: f64, stages: &[FlopStage]) -> Result<f64> {
    Ok((chain_least_period(skew, start + delay, stages)? - delay).max(0.0))
}

/// Min-delay: tcd >= thold - tccq + tskew.
pub fn flip_flop_hold_slack(thold: f64, tccq: f64, tskew: f64, tcd: f64) -> f64 {
    tcd - (thold - tccq + tskew)
}

// two-phase latches

/// Max-delay: tpd1 + tpd2 <= Tc - 2 tpdq, with the two latches' own D-to-Q delays.
pub fn two_phase_setup_slack(period: f64, tpdq_first: f64, tpdq_second: f64, tpd1: f64, tpd2: f64) -> f64 {
    period - (tpdq_first + tpdq_second) - (tpd1 + tpd2)
}

/// Min-delay of one half-cycle: tcd >= thold - tccq - tnonoverlap + tskew.
pub fn two_phase_hold_slack(thold: f64, tccq: f64, tnonoverlap: f64, tskew: f64, tcd: f64) -> f64 {
    tcd - (thold - tccq - tnonoverlap + tskew)
}

/// tborrow <= Tc/2 - (tsetup + tnonoverlap + tskew).
pub fn two_phase_borrow_bound(period: f64, tsetup: f64, tnonoverlap: f64, tskew: f64) -> f64 {
    period / 2.0 - (tsetup + tnonoverlap + tskew)
}

/// The nonoverlap at which the two-phase min-delay row holds with no slack. The row is
/// linear in the nonoverlap, so it is solved from the row itself at two values, and the
/// direct run's nonoverlap search checks the row and not a copy of it.
pub fn least_nonoverlap(thold: f64, tccq: f64, tcd: f64, tskew: f64) -> f64 {
    let step = 1e-12;
    let at_zero = two_phase_hold_slack(thold, tccq, 0.0, tskew, tcd);
    let at_step = two_phase_hold_slack(thold, tccq, step, tskew, tcd);
    -at_zero * step / (at_step - at_zero)
}

// pulsed latches

/// Max-delay: tpd <= Tc - max(tpdq, tpcq + tsetup - tpw + tskew). The tpdq term stands for
/// data that reach the launching latch while it is open and pass on through D; `tpdq` is
/// None where no data do, as for a latch launching the path's settled input.
pub fn pulsed_setup_slack(period: f64, tpdq: Option<f64>, tpcq: f64, tsetup: f64, tpw: f64, tskew: f64, tpd: f64) -> f64 {
    let clocked = tpcq + tsetup - tpw + tskew;
    period - tpdq.map_or(clocked, |tpdq| tpdq.max(clocked)) - tpd
}

/// Min-delay: tcd >= thold - tccq + tpw + tskew.
pub fn pulsed_hold_slack(thold: f64, tccq: f64, tpw: f64, tskew: f64, tcd: f64) -> f64 {
    tcd - (thold - tccq + tpw + tskew)
}

/// tborrow <= tpw - (tsetup + tskew).
pub fn pulsed_borrow_bound(tpw: f64, tsetup: f64, tskew: f64) -> f64 {
    tpw - (tsetup + tskew)
}

// borrowing

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Borrow {
    /// the data's arrival at the capturing D less the time that latch opens: negative when
    /// the data wait for it, infinite when the loop is slower than the period and the
    /// lateness grows every cycle
    pub arrival: f64,
    /// what the path needs to borrow: the arrival, or nothing when the data wait
    pub need: f64,
    pub bound: f64,
    /// what is borrowed: the lesser of the need and the bound
    pub taken: f64,
    /// the bound less the arrival; a path that needs more than the bound fails, and so does
    /// one whose data arrive later than a negative bound
    pub slack: f64,
}

pub fn borrow(arrival: f64, bound: f64) -> Borrow {
    let need = arrival.max(0.0);
    Borrow { arrival, need, bound, taken: need.min(bound).max(0.0), slack: bound - arrival }
}

/// The borrow with the least slack.
pub fn worse_borrow(borrows: &[Borrow]) -> Option<Borrow> {
    borrows.iter().copied().reduce(|a, b| if b.slack < a.slack { b } else { a })
}

/// One segment as the borrowing walk sees it: its launching latch's clock-to-Q and D-to-Q by
/// Q's edge, its stage delays by D's edge, and whether the stages invert.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hop {
    pub tcq: Edges,
    pub tdq: Edges,
    pub tpd: Edges,
    pub inverting: bool,
}

/// Segments passed in the borrowing walk before a loop that has not settled is taken as
/// one whose lateness grows without end.
pub const BORROW_STEPS: usize = 400;

/// The settled state of the borrowing walk. Arrivals are at each segment's capturing D, less
/// the time that latch opens, and negative when the data wait for it.
#[derive(Debug, Clone, PartialEq)]
pub struct Walk {
    /// the latest arrival of each segment
    pub arrival: Vec<f64>,
    /// the latest arrival of each segment by D's edge; -inf for an edge it never carries
    pub by_edge: Vec<Edges>,
    /// whether each segment's launching latch sends some edge on through D to Q, later than
    /// its clock-to-Q
    pub on_data: Vec<bool>,
}

/// The steady state of a ring of latch segments whose capturing latches open `spacing`
/// after their launching ones. A latch sends data on at the later of its clock-to-Q after it
/// opens and the data's arrival at D plus D-to-Q, each for the edge the data carry. The walk
/// starts from either edge at the first latch with the data waiting for it, and goes round
/// until the last two passes of twice the ring's length repeat exactly. None when it has
/// not settled in BORROW_STEPS segments.
pub fn borrow_walk(spacing: f64, hops: &[Hop]) -> Option<Walk> {
    let count = hops.len();
    let cycle = 2 * count;
    let mut walk = Walk {
        arrival: vec![f64::NEG_INFINITY; count],
        by_edge: vec![Edges::new(f64::NEG_INFINITY, f64::NEG_INFINITY); count],
        on_data: vec![false; count],
    };
    for start in [true, false] {
        let (mut into, mut edge) = (f64::NEG_INFINITY, start);
        let mut states: Vec<(f64, bool, bool)> = Vec::new();
        let mut settled = false;
        for step in 0..BORROW_STEPS {
            let hop = &hops[step % count];
            let on_data = into + hop.tdq.get(edge) > hop.tcq.get(edge);
            let depart = hop.tcq.get(edge).max(into + hop.tdq.get(edge));
            edge = edge != hop.inverting;
            into = depart + hop.tpd.get(edge) - spacing;
            states.push((into, edge, on_data));
            let n = states.len();
            if n >= 2 * cycle && states[n - cycle..] == states[n - 2 * cycle..n - cycle] {
                for (k, &(arrival, rising, on_data)) in states[n - cycle..].iter().enumerate() {
                    let segment = (n - cycle + k) % count;
                    walk.arrival[segment] = walk.arrival[segment].max(arrival);
                    let slot = if rising { &mut walk.by_edge[segment].rise } else { &mut walk.by_edge[segment].fall };
                    *slot = slot.max(arrival);
                    walk.on_data[segment] |= on_data;
                }
                settled = true;
                break;
            }
        }
        if !settled {
            return None;
        }
    }
    Some(walk)
}

// period

/// Doublings of the starting period allowed while looking for one that works, and the
/// bisection steps after it.
const PERIOD_DOUBLINGS: usize = 40;
const PERIOD_STEPS: usize = 80;

/// The least period above `least` at which `works` holds, by bisection, given that it holds
/// at every longer period.
pub fn least_period(least: f64, start: f64, works: impl Fn(f64) -> bool) -> Result<f64> {
    let mut high = start.max(least * 2.0).max(f64::MIN_POSITIVE);
    let mut doublings = 0;
    while !works(high) {
        doublings += 1;
        if doublings > PERIOD_DOUBLINGS {
            bail!("no period up to {:.1} ns works", high * 1e9);
        }
        high *= 2.0;
    }
    let mut low = least;
    for _ in 0..PERIOD_STEPS {
        let middle = 0.5 * (low + high);
        if works(middle) {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(high)
}

// contour pick

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ContourPoint {
    pub t: f64,
    pub setup: f64,
    pub hold: f64,
}

const PICK_STEPS: usize = 60;

/// Of the points of a contour whose hold is no more than `available`, the one with the
/// least setup. Along t the setup rises and the hold falls, so that is the first point in t
/// whose hold is within reach. None when even the hold end asks for more.
pub fn contour_pick(contour: impl Fn(f64) -> Result<(f64, f64)>, available: f64) -> Result<Option<ContourPoint>> {
    let point = |t: f64| -> Result<ContourPoint> {
        let (setup, hold) = contour(t)?;
        Ok(ContourPoint { t, setup, hold })
    };
    let first = point(0.0)?;
    if first.hold <= available {
        return Ok(Some(first));
    }
    let mut high = point(1.0)?;
    if high.hold > available {
        return Ok(None);
    }
    let mut low = 0.0;
    for _ in 0..PICK_STEPS {
        let middle = point(0.5 * (low + high.t))?;
        if middle.hold <= available {
            high = middle;
        } else {
            low = middle.t;
        }
    }
    Ok(Some(high))
}

// a whole path

/// Where a launching flip-flop's D slew comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SlewSource {
    /// the path's `d_slew`
    Given,
    /// the segment's own capturing D slews, as in a pipeline of like segments
    Capturing,
    /// the capturing D slews of the segment before, in a chain
    SegmentBefore,
}

/// The pushout charged to a launching flip-flop.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Charge {
    /// c by Q's edge, which is the launching flip-flop's D edge captured at setup, as charged:
    /// never below zero
    pub pushout: Edges,
    /// c as the pushouts give it, below zero where the flip-flop launches early at setup
    pub measured: Edges,
    /// the launching flip-flop's D slew by its D edge, at which c is looked up
    pub d_slew: Edges,
    pub from: SlewSource,
    /// the launching flip-flop's own setup by its D edge, at the clock slew and that D slew
    pub setup: Edges,
}

/// The pushout of the worse edge, the one with the least max-delay slack (D rise on a tie).
pub fn charge_taken(slack: Edges, charge: Edges) -> f64 {
    charge.get(slack.rise <= slack.fall)
}

/// Setup and hold of the capturing element, by D's edge, at the path's clock slew and its
/// own D slews.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Constraints {
    pub setup: Edges,
    pub hold: Edges,
}

#[derive(Debug, Clone, PartialEq)]
pub struct SegmentResult {
    pub timing: SegmentTiming,
    pub constraints: Constraints,
    /// the launching element's clock-to-Q, the larger and the smaller of its two edges
    pub tpcq: f64,
    pub tccq: f64,
    /// the stage delays of the slower and the faster chain
    pub tpd: f64,
    pub tcd: f64,
    /// a launching latch's D to Q, by Q's edge, at the D slew the path gives it
    pub data_to_q: Option<Edges>,
    /// a launching flip-flop's pushout, charged in the max-delay rows
    pub charge: Option<Charge>,
    /// the max-delay row by D's edge (flip-flop and pulsed paths)
    pub setup_slack: Option<Edges>,
    /// flip-flops only: each side launch of the segment, timed through to the same D
    pub sides: Vec<SegmentResult>,
    /// the min-delay row by D's edge
    pub hold_slack: Edges,
    pub borrow: Option<Borrow>,
    /// pulsed only: the borrow of D rise and of D fall, each against its own bound
    pub borrows: Vec<Borrow>,
    /// two-phase only
    pub least_nonoverlap: Option<f64>,
    /// by D's edge, from the launching clock edge's 50 % point: clock-to-Q and the stage
    /// delays along each chain of edges, or in a two-phase loop that settles, the loop's
    /// steady state at the path's period
    pub arrival: Edges,
}

impl SegmentResult {
    /// The clock-to-Q of the Q edge that becomes this D edge.
    pub fn launch_for(&self, d_rising: bool) -> f64 {
        self.timing.launch_delay.get(d_rising)
    }

    /// The launching latch's D to Q on the chain that ends in this D edge.
    pub fn data_to_q_for(&self, d_rising: bool) -> Option<f64> {
        self.data_to_q.map(|dq| dq.get(d_rising != self.timing.inverting))
    }

    /// The pushout charged on the chain that ends in this D edge; none for a latch launch.
    pub fn charge_for(&self, d_rising: bool) -> f64 {
        self.charge.map_or(0.0, |c| c.pushout.get(d_rising != self.timing.inverting))
    }

    /// The arrival at D with the launching flip-flop's pushout, as the SDF's IOPATH maximum
    /// gives it, by D's edge.
    pub fn charged_arrival(&self) -> Edges {
        by_edge(|d| self.arrival.get(d) + self.charge_for(d))
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgePick {
    pub rising: bool,
    /// tccq + tcd - tskew on this edge's chain
    pub available_hold: f64,
    pub independent: (f64, f64),
    pub chosen: ContourPoint,
    pub setup_slack: f64,
    pub period: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pick {
    pub edges: Vec<EdgePick>,
    /// the worse edge
    pub setup_slack: f64,
    pub period: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum PickOutcome {
    Picked(Pick),
    /// why no pick was made, as a sentence
    NotPicked(String),
    /// not a flip-flop path
    NotApplicable,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathTiming {
    pub path: PathDesc,
    pub segments: Vec<SegmentResult>,
    /// two-phase only: the loop's max-delay row by the edge the first latch's Q starts with
    pub loop_slack: Option<Edges>,
    /// two-phase only: the loop inverts, so its max-delay row is the mean of the two cycles
    pub loop_inverts: bool,
    /// the worst max-delay row
    pub setup_slack: f64,
    /// the worst min-delay row
    pub hold_slack: f64,
    pub least_period: f64,
    pub least_nonoverlap: Option<f64>,
    pub pick: PickOutcome,
    /// two-phase only: the borrowing walk at the path's period, None when it did not settle
    pub walk: Option<Walk>,
    /// pulsed only: the least period of a pipeline of like segments, by the whole row
    pub pipeline_period: Option<f64>,
    /// each element's clock against its min_pulse_width, high and low
    pub pulse_rows: Vec<PulseRow>,
    /// mixed only: the walk, element by element
    pub mixed: Option<super::walk::Mixed>,
}

impl PathTiming {
    pub fn borrow_slack(&self) -> Option<f64> {
        self.segments.iter().filter_map(|s| s.borrow.map(|b| b.slack)).reduce(f64::min)
    }

    /// The segment and D edge of the worst max-delay row of a flip-flop path.
    pub fn worst_flop_row(&self) -> Option<(usize, bool)> {
        if self.path.scheme != Scheme::FlipFlops {
            return None;
        }
        let slacks: Option<Vec<Edges>> = self.segments.iter().map(|s| s.setup_slack).collect();
        worst_row(&slacks?).map(|(k, rising, _)| (k, rising))
    }

    /// The max-delay slack that a launching flip-flop's pushout takes: c of the worst row's
    /// chain. None where no flip-flop launches.
    pub fn charge_taken(&self) -> Option<f64> {
        let launch = self.worst_launch()?;
        launch.charge?;
        Some(charge_taken(launch.setup_slack?, by_edge(|d| launch.charge_for(d))))
    }

    /// The segment, or side launch of it, whose max-delay row is the path's worst; the
    /// segment itself on a tie.
    pub fn worst_launch(&self) -> Option<&SegmentResult> {
        let (k, _) = self.worst_flop_row()?;
        let segment = &self.segments[k];
        let slack = |s: &SegmentResult| s.setup_slack.map_or(f64::INFINITY, |e| e.min());
        std::iter::once(segment).chain(&segment.sides).reduce(|worst, next| if slack(next) < slack(worst) { next } else { worst })
    }

    /// The charged max-delay rows of a flip-flop path at its least period, by segment. Every
    /// row falls by exactly the period taken off, so each is its slack at the path's period
    /// less the difference.
    pub fn setup_slacks_at_least_period(&self) -> Option<Vec<Edges>> {
        if self.path.scheme != Scheme::FlipFlops {
            return None;
        }
        let shift = self.path.period - self.least_period;
        self.segments.iter().map(|s| s.setup_slack.map(|slack| by_edge(|d| slack.get(d) - shift))).collect()
    }

    /// For each flip-flop of a chain after the first, whether its D rises and falls at its
    /// setup at the least period, as (D rising, D falling). A flip-flop does not invert, so
    /// that D edge launches the same Q edge at tcq0 + c, and the other Q edge comes earlier.
    pub fn later_flops_at_setup(&self) -> Vec<(bool, bool)> {
        let Some(slacks) = self.setup_slacks_at_least_period() else { return Vec::new() };
        slacks[..slacks.len().saturating_sub(1)].iter().map(|slack| at_setup(*slack)).collect()
    }

    /// The segment that ends at the netlist's `capture` instance: the last of a flip-flop
    /// chain, the first otherwise.
    pub fn endpoint_segment(&self) -> usize {
        match self.path.scheme {
            Scheme::FlipFlops | Scheme::Mixed => self.segments.len() - 1,
            _ => 0,
        }
    }

    /// Every row holds.
    pub fn passes(&self) -> bool {
        self.setup_slack >= 0.0 && self.hold_slack >= 0.0 && self.borrow_slack().is_none_or(|s| s >= 0.0) && self.pulse_rows.iter().all(|r| r.slack >= 0.0)
    }
}

pub(super) fn constraints(capture: &Sequencer, timing: &SegmentTiming, clock_slew: f64, label: &str) -> Result<Constraints> {
    let slew = timing.data_slew;
    let at = |arc, rising: bool| constraint(arc, rising, clock_slew, slew.get(rising), label);
    Ok(Constraints {
        setup: Edges::new(at(capture.setup, true)?, at(capture.setup, false)?),
        hold: Edges::new(at(capture.hold, true)?, at(capture.hold, false)?),
    })
}

/// A latch's D to Q, by Q's edge, for D slews by D's edge and Q's load.
pub(super) fn data_to_q(latch: &Sequencer, slew: Edges, load: Edges, label: &str) -> Result<Edges> {
    let arc = latch.data_to_q.expect("checked as a latch");
    if arc.timing_sense.as_deref() != Some("positive_unate") {
        bail!("{label}: {} D to Q is {:?}, not positive_unate", latch.cell.name, arc.timing_sense);
    }
    Ok(arc_timing(arc, slew, load, &format!("{label}, {} {} to {}", latch.cell.name, latch.data_pin, latch.output))?.0)
}

pub(super) fn base(timing: SegmentTiming, constraints: Constraints) -> SegmentResult {
    SegmentResult {
        tpcq: timing.launch.delay.max(),
        tccq: timing.launch.delay.min(),
        tpd: timing.stage_delay.max(),
        tcd: timing.stage_delay.min(),
        arrival: timing.arrival(),
        timing,
        constraints,
        data_to_q: None,
        charge: None,
        setup_slack: None,
        sides: Vec::new(),
        hold_slack: Edges::default(),
        borrow: None,
        borrows: Vec::new(),
        least_nonoverlap: None,
    }
}

/// The pushout of the launching flip-flop by Q's edge, at the path's clock slew and its D
/// slews by D's edge.
pub(super) fn launch_charge(library: &Library, launch: &Sequencer, d_slew: Edges, from: SlewSource, clock_slew: f64, label: &str) -> Result<Charge> {
    let at = |rising: bool| {
        let edge = if rising { "rise" } else { "fall" };
        library
            .pushout(&launch.cell.name, &launch.data_pin, edge, clock_slew, d_slew.get(rising))
            .with_context(|| format!("{label}, launching flip-flop's charge for Q {edge}"))
    };
    let measured = Edges::new(at(true)?, at(false)?);
    // At slow clock edges a D at setup launches a little before tcq0 (c below zero), while a
    // D that comes earlier launches at tcq0, so the charge is never below zero.
    let pushout = Edges::new(measured.rise.max(0.0), measured.fall.max(0.0));
    let here = format!("{label}, launching flip-flop {}", launch.cell.name);
    let setup = Edges::new(constraint(launch.setup, true, clock_slew, d_slew.rise, &here)?, constraint(launch.setup, false, clock_slew, d_slew.fall, &here)?);
    Ok(Charge { pushout, measured, d_slew, from, setup })
}

fn by_edge(f: impl Fn(bool) -> f64) -> Edges {
    Edges::new(f(true), f(false))
}

fn hop(segment: &SegmentResult) -> Hop {
    Hop {
        tcq: segment.timing.launch.delay,
        tdq: segment.data_to_q.expect("a latch segment"),
        tpd: segment.timing.stage_delay,
        inverting: segment.timing.inverting,
    }
}

/// Times a path and works every row. Each row is worked for each D edge with the numbers of
/// the chain of edges that ends in it (the clock-to-Q of the Q edge that becomes that D
/// edge, the stage delays along the chain, and the constraints of that D edge at its own
/// slew), and the worse edge is the path's slack.
pub fn time_path(library: &Library, path: &PathDesc) -> Result<PathTiming> {
    let mut timed = time_rows(library, path)?;
    let label = format!("path {}", path.name);
    let mut cells: Vec<&str> = Vec::new();
    for segment in &path.segments {
        let sides = segment.side.iter().map(|s| &s.launch.cell);
        for cell in [&segment.launch.cell, &segment.capture.cell].into_iter().chain(sides) {
            if !cells.contains(&cell.as_str()) {
                cells.push(cell);
            }
        }
    }
    for cell in cells {
        let element = sequencer(library, cell)?;
        for high in [true, false] {
            if let Some(least) = min_pulse_width(&element, high, path.clock_slew, &label)? {
                let (offset, per_period) = clock_width(path, high);
                let width = offset + per_period * path.period;
                timed.pulse_rows.push(PulseRow { cell: cell.to_string(), clock_pin: element.clock_pin.clone(), high, least, width, slack: width - least });
                if per_period > 0.0 {
                    let period = (least - offset) / per_period;
                    timed.least_period = timed.least_period.max(period);
                    if let PickOutcome::Picked(pick) = &mut timed.pick {
                        pick.period = pick.period.max(period);
                    }
                }
            }
        }
    }
    Ok(timed)
}

/// Times each side launch of a one-segment flip-flop path through to the segment's capturing
/// D, with its own charge, constraints and min-delay row.
fn side_launches(library: &Library, path: &PathDesc, segment: &mut SegmentResult, label: &str) -> Result<()> {
    let (skew, delay, clock_slew) = (path.skew, path.capture_delay, path.clock_slew);
    let description = &path.segments[0];
    for (j, side) in description.side.iter().enumerate() {
        let here = format!("{label}, side {j}");
        let plain = super::side::side_segment(library, description, j, &here)?;
        let timing = time_segment(library, &plain, clock_slew, &here)?;
        let launch = sequencer(library, &side.launch.cell)?;
        if !launch.is_flip_flop() {
            bail!("{here}: {} is not a rising-edge flip-flop, so it cannot launch a side of a flip-flop path", launch.cell.name);
        }
        let capture = sequencer(library, &description.capture.cell)?;
        let constraints = constraints(&capture, &timing, clock_slew, &here)?;
        let (d_slew, from) = match side.launch.d_slew {
            Some(slew) => (Edges::new(slew, slew), SlewSource::Given),
            None => (timing.data_slew, SlewSource::Capturing),
        };
        let charge = launch_charge(library, &launch, d_slew, from, clock_slew, &here)?;
        let mut result = base(timing, constraints);
        result.charge = Some(charge);
        let (hold, tcq, tpd) = (constraints.hold, result.timing.launch_delay, result.timing.stage_delay);
        result.hold_slack = by_edge(|d| delayed_hold_slack(hold.get(d), tcq.get(d), skew, delay, tpd.get(d)));
        segment.sides.push(result);
    }
    Ok(())
}

/// The width of the clock's high or low phase at a sequencing element, as `offset +
/// per_period * Tc`: half the period for flip-flops, less or more the nonoverlap for two-phase
/// latches, the pulse and the rest of the period for pulsed latches.
pub fn clock_width(path: &PathDesc, high: bool) -> (f64, f64) {
    match (path.scheme, high) {
        (Scheme::FlipFlops, _) => (0.0, 0.5),
        (Scheme::TwoPhase | Scheme::Mixed, true) => (-path.nonoverlap.unwrap_or(0.0), 0.5),
        (Scheme::TwoPhase | Scheme::Mixed, false) => (path.nonoverlap.unwrap_or(0.0), 0.5),
        (Scheme::Pulsed, true) => (path.pulse_width.unwrap_or(0.0), 0.0),
        (Scheme::Pulsed, false) => (-path.pulse_width.unwrap_or(0.0), 1.0),
    }
}

/// The min_pulse_width check of one element's clock.
#[derive(Debug, Clone, PartialEq)]
pub struct PulseRow {
    pub cell: String,
    pub clock_pin: String,
    pub high: bool,
    /// the library's least width at the path's clock slew, and the clock's own width
    pub least: f64,
    pub width: f64,
    pub slack: f64,
}

fn time_rows(library: &Library, path: &PathDesc) -> Result<PathTiming> {
    if path.scheme == Scheme::Mixed {
        return super::walk::time_mixed(library, path);
    }
    let label = format!("path {}", path.name);
    let (period, skew, clock_slew) = (path.period, path.skew, path.clock_slew);
    let mut timed = Vec::new();
    let mut elements = Vec::new();
    for (k, segment) in path.segments.iter().enumerate() {
        let here = if path.segments.len() > 1 { format!("{label}, segment {k}") } else { label.clone() };
        let plain = super::side::main_segment(library, segment, &here)?;
        let timing = time_segment(library, &plain, clock_slew, &here)?;
        let launch = sequencer(library, &segment.launch.cell)?;
        let capture = sequencer(library, &segment.capture.cell)?;
        for element in [&launch, &capture] {
            let fits = match path.scheme {
                Scheme::FlipFlops => element.is_flip_flop(),
                Scheme::TwoPhase | Scheme::Pulsed => element.is_high_latch(),
                Scheme::Mixed => unreachable!("a mixed path is walked apart"),
            };
            if !fits {
                let wanted = if path.scheme == Scheme::FlipFlops { "a rising-edge flip-flop" } else { "a latch transparent while its clock is high" };
                bail!("{here}: {} is not {wanted}, so it cannot sequence a {} path", element.cell.name, path.scheme.name());
            }
        }
        let constraints = constraints(&capture, &timing, clock_slew, &here)?;
        timed.push((here, timing, constraints));
        elements.push((launch, capture));
    }

    match path.scheme {
        Scheme::FlipFlops => {
            let delay = path.capture_delay;
            // each segment's launching flip-flop charged at its own D slew
            let mut segments: Vec<SegmentResult> = Vec::new();
            for (k, (here, timing, constraints)) in timed.iter().enumerate() {
                let (d_slew, from) = match (k, path.segments[k].launch.d_slew) {
                    (0, Some(slew)) => (Edges::new(slew, slew), SlewSource::Given),
                    (0, None) => (timing.data_slew, SlewSource::Capturing),
                    _ => (segments[k - 1].timing.data_slew, SlewSource::SegmentBefore),
                };
                let charge = launch_charge(library, &elements[k].0, d_slew, from, clock_slew, here)?;
                let mut segment = base(timing.clone(), *constraints);
                segment.charge = Some(charge);
                let (hold, tcq, tpd) = (constraints.hold, timing.launch_delay, timing.stage_delay);
                segment.hold_slack = by_edge(|d| delayed_hold_slack(hold.get(d), tcq.get(d), skew, delay, tpd.get(d)));
                segments.push(segment);
            }
            side_launches(library, path, &mut segments[0], &label)?;
            let flop_stage = |s: &SegmentResult| FlopStage { tcq: s.timing.launch_delay, pushout: by_edge(|d| s.charge_for(d)), setup: s.constraints.setup, tpd: s.timing.stage_delay };
            let stages: Vec<FlopStage> = segments.iter().map(flop_stage).collect();
            for (segment, slack) in segments.iter_mut().zip(chain_setup_slacks(period + delay, skew, &stages)) {
                segment.setup_slack = Some(slack);
            }
            let side_stages: Vec<FlopStage> = segments[0].sides.iter().map(flop_stage).collect();
            for (side, slack) in segments[0].sides.iter_mut().zip(chain_setup_slacks(period + delay, skew, &side_stages)) {
                side.setup_slack = Some(slack);
            }
            let every: Vec<FlopStage> = stages.iter().chain(&side_stages).copied().collect();
            let least = delayed_least_period(skew, delay, period, &every)?;
            let launches = || segments.iter().chain(&segments[0].sides);
            let setup_slack = worst_row(&launches().map(|s| s.setup_slack.unwrap()).collect::<Vec<_>>()).expect("at least one segment").2;
            let hold_slack = launches().map(|s| s.hold_slack.min()).fold(f64::INFINITY, f64::min);

            // contour pick
            let pick = if segments.len() > 1 {
                PickOutcome::NotPicked("a chain of flip-flops is timed with the independent setup and hold".to_string())
            } else if hold_slack <= 0.0 {
                PickOutcome::NotPicked(format!("the path has no hold to spare (min-delay slack {:.2} ps)", hold_slack * 1e12))
            } else {
                // The slowest launch of each D edge gives the pulse's leading edge, so its D slew
                // and setup; the fastest gives the hold, so the hold the path gives.
                let (here, capture) = (&timed[0].0, &elements[0].1);
                let launches: Vec<(&SegmentResult, FlopStage)> = std::iter::once(&segments[0]).chain(&segments[0].sides).map(|s| (s, flop_stage(s))).collect();
                // The contour of a D edge is that of a pulse whose other edge comes after the
                // clock, so the hold is given by the other D edge of the fastest launch and, as
                // Liberty files a hold, looked up under that edge.
                let trailing = |rising: bool| !rising;
                let mut edges = Vec::new();
                let mut missing = None;
                for rising in [true, false] {
                    let edge = if rising { "rise" } else { "fall" };
                    let set = library.contour(&capture.cell.name, &capture.data_pin, edge).with_context(|| format!("{here}, contour pick"))?;
                    let row = |s: &FlopStage, setup: f64| delayed_setup_slack(period, delay, s.tcq.get(rising), s.pushout.get(rising), setup, skew, s.tpd.get(rising));
                    let slow = launches.iter().reduce(|a, b| if row(&b.1, b.1.setup.get(rising)) < row(&a.1, a.1.setup.get(rising)) { b } else { a }).expect("the segment itself");
                    let after = trailing(rising);
                    let hold_of = |s: &FlopStage| s.tcq.get(after) + s.tpd.get(after) - skew - delay;
                    let fast = launches.iter().reduce(|a, b| if hold_of(&b.1) < hold_of(&a.1) { b } else { a }).expect("the segment itself");
                    let data_slew = slow.0.timing.data_slew.get(rising);
                    let available = hold_of(&fast.1);
                    let chosen = contour_pick(|t| set.lookup(clock_slew, data_slew, t), available)
                        .with_context(|| format!("{here}, contour pick for D {edge}"))?;
                    match chosen {
                        Some(chosen) => edges.push(EdgePick {
                            rising,
                            available_hold: available,
                            independent: (slow.1.setup.get(rising), fast.0.constraints.hold.get(after)),
                            chosen,
                            setup_slack: launches.iter().map(|l| row(&l.1, chosen.setup)).fold(f64::INFINITY, f64::min),
                            period: launches
                                .iter()
                                .map(|(_, s)| s.tcq.get(rising) + s.pushout.get(rising) + chosen.setup + skew + s.tpd.get(rising) - delay)
                                .fold(f64::NEG_INFINITY, f64::max),
                        }),
                        None => missing = Some((edge, available)),
                    }
                }
                match missing {
                    Some((edge, available)) => PickOutcome::NotPicked(format!(
                        "no point of the D {edge} contour has a hold within the {:.2} ps the path gives",
                        available * 1e12
                    )),
                    None => {
                        let setup_slack = edges.iter().map(|e| e.setup_slack).fold(f64::INFINITY, f64::min);
                        let period = edges.iter().map(|e| e.period).fold(f64::NEG_INFINITY, f64::max);
                        PickOutcome::Picked(Pick { edges, setup_slack, period })
                    }
                }
            };
            Ok(PathTiming { path: path.clone(), segments, loop_slack: None, loop_inverts: false, setup_slack, hold_slack, least_period: least, least_nonoverlap: None, pick, walk: None, pipeline_period: None, pulse_rows: Vec::new(), mixed: None })
        }

        Scheme::TwoPhase => {
            let nonoverlap = path.nonoverlap.expect("checked by the path reader");
            let mut segments = Vec::new();
            for (k, (here, timing, constraints)) in timed.iter().enumerate() {
                // the launching latch's D is the other segment's capturing D
                let feeding = &timed[1 - k].1;
                let dq = data_to_q(&elements[k].0, feeding.data_slew, timing.launch_load(), here)?;
                let mut segment = base(timing.clone(), *constraints);
                segment.data_to_q = Some(dq);
                let (hold, tcq, tcd) = (constraints.hold, timing.launch_delay, timing.stage_delay);
                segment.hold_slack = by_edge(|d| two_phase_hold_slack(hold.get(d), tcq.get(d), nonoverlap, skew, tcd.get(d)));
                segment.least_nonoverlap = Some(by_edge(|d| least_nonoverlap(hold.get(d), tcq.get(d), tcd.get(d), skew)).max());
                segments.push(segment);
            }

            // the loop, from either edge at the first latch's Q
            let (first, second) = (segments[0].clone(), segments[1].clone());
            let loop_at = |tc: f64| {
                by_edge(|q_rising| {
                    let d_second = q_rising != first.timing.inverting;
                    let d_first = d_second != second.timing.inverting;
                    let dq_first = first.data_to_q.unwrap().get(q_rising);
                    let dq_second = second.data_to_q.unwrap().get(d_second);
                    two_phase_setup_slack(tc, dq_first, dq_second, first.timing.stage_delay.get(d_second), second.timing.stage_delay.get(d_first))
                })
            };
            let hops = [hop(&first), hop(&second)];
            let setups = [first.constraints.setup, second.constraints.setup];
            let borrows = |tc: f64| -> Vec<Borrow> {
                let arrivals = borrow_walk(tc / 2.0, &hops).map_or_else(|| vec![f64::INFINITY; 2], |w| w.arrival);
                // the bound of the later D edge's setup
                arrivals.iter().zip(setups).map(|(&arrival, setup)| borrow(arrival, two_phase_borrow_bound(tc, setup.max(), nonoverlap, skew))).collect()
            };
            // A loop that inverts carries each edge every other cycle, so lateness gained in
            // one cycle is made up in the next, and the row holds for the mean of the two.
            let inverts = first.timing.inverting != second.timing.inverting;
            let row = |tc: f64| {
                let slack = loop_at(tc);
                if inverts {
                    0.5 * (slack.rise + slack.fall)
                } else {
                    slack.min()
                }
            };
            let loop_slack = loop_at(period);
            for (segment, borrow) in segments.iter_mut().zip(borrows(period)) {
                segment.borrow = Some(borrow);
            }
            let walk = borrow_walk(period / 2.0, &hops);
            if let Some(walk) = &walk {
                for (segment, arrival) in segments.iter_mut().zip(&walk.by_edge) {
                    segment.arrival = Edges::new(arrival.rise + period / 2.0, arrival.fall + period / 2.0);
                }
            }
            let works = |tc: f64| tc > 2.0 * nonoverlap && row(tc) >= 0.0 && borrows(tc).iter().all(|b| b.slack >= 0.0);
            let least = least_period((2.0 * nonoverlap).max(0.0), period, works)?;
            let hold_slack = segments.iter().map(|s| s.hold_slack.min()).fold(f64::INFINITY, f64::min);
            let least_nonoverlap = segments.iter().filter_map(|s| s.least_nonoverlap).fold(f64::NEG_INFINITY, f64::max);
            Ok(PathTiming {
                path: path.clone(),
                segments,
                loop_slack: Some(loop_slack),
                loop_inverts: inverts,
                setup_slack: row(period),
                hold_slack,
                least_period: least,
                least_nonoverlap: Some(least_nonoverlap),
                pick: PickOutcome::NotApplicable,
                walk,
                pipeline_period: None,
                pulse_rows: Vec::new(),
                mixed: None,
            })
        }

        Scheme::Pulsed => {
            let width = path.pulse_width.expect("checked by the path reader");
            let (here, timing, constraints) = timed.pop().expect("one segment");
            let dq = data_to_q(&elements[0].0, timing.data_slew, timing.launch_load(), &here)?;
            let mut segment = base(timing, constraints);
            segment.data_to_q = Some(dq);
            let (setup, hold) = (constraints.setup, constraints.hold);
            let (tcq, tpd) = (segment.timing.launch_delay, segment.timing.stage_delay);
            let bound = by_edge(|d| pulsed_borrow_bound(width, setup.get(d), skew));
            let chain = segment.timing.arrival();
            segment.hold_slack = by_edge(|d| pulsed_hold_slack(hold.get(d), tcq.get(d), width, skew, tpd.get(d)));

            // The path's input settles while the pulse is low, so the launching latch sends it
            // on its clock and no data pass through it while it is open: the row's tpdq term
            // does not apply, and each D edge arrives Tc after the launch less its chain.
            let setup_at = |tc: f64| by_edge(|d| pulsed_setup_slack(tc, None, tcq.get(d), setup.get(d), width, skew, tpd.get(d)));
            let borrows_at = |tc: f64| vec![borrow(chain.rise - tc, bound.rise), borrow(chain.fall - tc, bound.fall)];
            segment.setup_slack = Some(setup_at(period));
            segment.borrows = borrows_at(period);
            segment.borrow = worse_borrow(&borrows_at(period));
            let works = |tc: f64| tc > width && setup_at(tc).min() >= 0.0 && borrows_at(tc).iter().all(|b| b.slack >= 0.0);
            let least = least_period(width, period, works)?;

            // In a pipeline of like segments each latch's D arrives as this capturing D does
            // and may pass through while the latch is open: the whole row, with the launching
            // latch's D-to-Q at this segment's D slews, and the borrowing walk round one segment.
            let through = by_edge(|d| segment.data_to_q_for(d).unwrap());
            let hops = [hop(&segment)];
            let pipeline = |tc: f64| {
                let row = by_edge(|d| pulsed_setup_slack(tc, Some(through.get(d)), tcq.get(d), setup.get(d), width, skew, tpd.get(d)));
                let arrival = borrow_walk(tc, &hops).map_or(Edges::new(f64::INFINITY, f64::INFINITY), |walk| walk.by_edge[0]);
                tc > width && row.min() >= 0.0 && borrow(arrival.rise, bound.rise).slack >= 0.0 && borrow(arrival.fall, bound.fall).slack >= 0.0
            };
            let pipeline_period = least_period(width, period, pipeline)?;
            let (setup_slack, hold_slack) = (segment.setup_slack.unwrap().min(), segment.hold_slack.min());
            Ok(PathTiming {
                path: path.clone(),
                segments: vec![segment],
                loop_slack: None,
                loop_inverts: false,
                setup_slack,
                hold_slack,
                least_period: least,
                least_nonoverlap: None,
                pick: PickOutcome::NotApplicable,
                walk: None,
                pipeline_period: Some(pipeline_period),
                pulse_rows: Vec::new(),
                mixed: None,
            })
        }

        Scheme::Mixed => unreachable!("a mixed path is walked apart"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-6 * PS
    }

    #[test]
    fn flip_flop_setup_row() {
        // 750 - (160 + 40 + 20) - 400 = 130 ps
        assert!(near(flip_flop_setup_slack(750.0 * PS, 160.0 * PS, 0.0, 40.0 * PS, 20.0 * PS, 400.0 * PS), 130.0 * PS));
        // a stage delay 0.1 ps past the 530 ps the row allows
        assert!(near(flip_flop_setup_slack(750.0 * PS, 160.0 * PS, 0.0, 40.0 * PS, 20.0 * PS, 530.1 * PS), -0.1 * PS));
    }

    #[test]
    fn a_chain_of_like_stages_charges_the_pushout() {
        // Three like stages, Tc 1000, tpcq 300, tsetup 100, tskew 0, tpd 600 ps: with the
        // Liberty's clock-to-Q each row is exactly met.
        let (tc, tpcq, c, tsetup, tpd) = (1000.0 * PS, 300.0 * PS, 8.0 * PS, 100.0 * PS, 600.0 * PS);
        assert!(near(flip_flop_setup_slack(tc, tpcq, 0.0, tsetup, 0.0, tpd), 0.0));
        // The first flip-flop's D settled early, so it launches at tpcq. Its data reach the
        // second at its setup exactly, so the second launches c late, and the third captures
        // 8 ps after its setup. The charged row gives each stage that -8 ps.
        let launches = [tpcq, tpcq + c, tpcq + c];
        let at_capture: Vec<f64> = launches.iter().map(|launch| launch + tpd - (tc - tsetup)).collect();
        assert!(near(at_capture[0], 0.0) && near(at_capture[1], 8.0 * PS) && near(at_capture[2], 8.0 * PS));
        assert!(near(flip_flop_setup_slack(tc, tpcq, c, tsetup, 0.0, tpd), -8.0 * PS));
        // the least period grows by c, and 0.1 ps less fails
        let least = least_period(0.0, tc, |period| flip_flop_setup_slack(period, tpcq, c, tsetup, 0.0, tpd) >= 0.0).unwrap();
        assert!(near(least, 1008.0 * PS), "{least:e}");
        assert!(flip_flop_setup_slack(least - 0.1 * PS, tpcq, c, tsetup, 0.0, tpd) < 0.0);
    }

    #[test]
    fn a_chain_is_held_to_its_worst_segment() {
        // Tc 400 ps, tskew 20 ps; by D edge tcq 180 / 160, c 10 / 8, setup 50 / 90 ps, so the
        // overhead before the stages is 260 / 278 ps. Stage delays: A 100 / 40, B 130 / 60,
        // C 110 / 95 ps, giving slacks A 40 / 82, B 10 / 62, C 30 / 27 ps.
        let ps = |rise: f64, fall: f64| Edges::new(rise * PS, fall * PS);
        let stage = |tpd: Edges| FlopStage { tcq: ps(180.0, 160.0), pushout: ps(10.0, 8.0), setup: ps(50.0, 90.0), tpd };
        let (a, b, c) = (stage(ps(100.0, 40.0)), stage(ps(130.0, 60.0)), stage(ps(110.0, 95.0)));
        let slacks = chain_setup_slacks(400.0 * PS, 20.0 * PS, &[a, b, c]);
        for (got, (rise, fall)) in slacks.iter().zip([(40.0, 82.0), (10.0, 62.0), (30.0, 27.0)]) {
            assert!(near(got.rise, rise * PS) && near(got.fall, fall * PS), "{got:?}");
        }

        // B's D rise is the worst row wherever B stands
        for (order, at) in [([b, c, a], 0), ([a, c, b], 2)] {
            let (k, rising, slack) = worst_row(&chain_setup_slacks(400.0 * PS, 20.0 * PS, &order)).unwrap();
            assert!(k == at && rising && near(slack, 10.0 * PS), "{k} {rising} {slack:e}");
            // B's overhead sets the least period, 390 ps, and 0.1 ps less fails its row
            let least = chain_least_period(20.0 * PS, 400.0 * PS, &order).unwrap();
            assert!(near(least, 390.0 * PS), "{least:e}");
            assert!(chain_setup_slacks(least - 0.1 * PS, 20.0 * PS, &order)[at].rise < 0.0);
        }

        // without B, C's D fall is the worst row, 27 ps, in either order, and the least period is 373 ps
        for (order, at) in [([a, c], 1), ([c, a], 0)] {
            let slacks = chain_setup_slacks(400.0 * PS, 20.0 * PS, &order);
            let (k, rising, slack) = worst_row(&slacks).unwrap();
            assert!(k == at && !rising && near(slack, 27.0 * PS), "{k} {rising} {slack:e}");
            assert!(near(chain_least_period(20.0 * PS, 400.0 * PS, &order).unwrap(), 373.0 * PS));
        }

        // ties go to the earlier segment and to D rise; no segment, no row
        assert_eq!(worst_row(&[ps(5.0, 5.0), ps(5.0, 9.0)]).map(|w| (w.0, w.1)), Some((0, true)));
        assert_eq!(worst_row(&[]), None);
    }

    #[test]
    fn zero_slack_stages_captured_at_setup_launch_c_late_and_drift_towards_tm() {
        // dfxtp-like stages: tm 50 ps, setup 60 ps (so tau 10 ps), c 5 ps, tcq0 160 ps,
        // tpd 250 ps, tskew 20 ps. By the uncharged row each stage is exactly met at 490 ps.
        let (tm, tau, c, tcq0, tpd, skew) = (50.0 * PS, 10.0 * PS, 5.0 * PS, 160.0 * PS, 250.0 * PS, 20.0 * PS);
        let setup = tm + tau;
        let same = |rise: f64| Edges::new(rise, rise);
        let stage = |pushout: f64| FlopStage { tcq: same(tcq0), pushout: same(pushout), setup: same(setup), tpd: same(tpd) };
        let (uncharged, charged) = ([stage(0.0); 3], [stage(c); 3]);
        let tc = 490.0 * PS;
        for slack in chain_setup_slacks(tc, skew, &uncharged) {
            assert!(near(slack.rise, 0.0) && near(slack.fall, 0.0), "{slack:?}");
        }
        for slack in chain_setup_slacks(tc, skew, &charged) {
            assert!(near(slack.rise, -5.0 * PS) && near(slack.fall, -5.0 * PS), "{slack:?}");
        }
        let (plain, least) = (chain_least_period(skew, 1e-9, &uncharged).unwrap(), chain_least_period(skew, 1e-9, &charged).unwrap());
        assert!(near(plain, 490.0 * PS) && near(least, 495.0 * PS), "{plain:e} {least:e}");

        // The stages by the law tcq = tcq0 + c + tau ln(tau / (s - tm)), s the time D settles
        // before its capturing edge, from a first flip-flop that took its own D at setup. At
        // 495 ps every D comes at setup. At 490 ps the second flip-flop's D comes 5 ps past
        // setup, so it launches 6.93 ps after tcq0 + c, and the third's D comes 11.93 ps past
        // setup, beyond tm, and is not stored.
        let walk = |tc: f64| -> Vec<f64> {
            let mut launch = tcq0 + c;
            let mut settled = Vec::new();
            for _ in 0..3 {
                let s = tc - skew - launch - tpd;
                settled.push(s);
                if s <= tm {
                    break;
                }
                launch = tcq0 + c + tau * (tau / (s - tm)).ln();
            }
            settled
        };
        let at_least = walk(least);
        assert!(at_least.len() == 3 && at_least.iter().all(|&s| (s - setup).abs() < 1e-3 * PS), "{at_least:?}");
        let at_plain = walk(plain);
        assert_eq!(at_plain.len(), 2, "{at_plain:?}");
        assert!(near(at_plain[0], setup - c));
        assert!((at_plain[1] - (setup - c - tau * 2f64.ln())).abs() < 1e-3 * PS && at_plain[1] < tm, "{at_plain:?}");
    }

    #[test]
    fn a_chain_names_the_d_edges_at_setup_at_its_least_period() {
        // just inside and just past the 1 ps, each edge in turn
        assert_eq!(at_setup(Edges::new(0.99 * PS, 20.0 * PS)), (true, false));
        assert_eq!(at_setup(Edges::new(1.01 * PS, 20.0 * PS)), (false, false));
        assert_eq!(at_setup(Edges::new(20.0 * PS, 0.99 * PS)), (false, true));
        assert_eq!(at_setup(Edges::new(20.0 * PS, 1.01 * PS)), (false, false));
        assert_eq!(at_setup(Edges::new(0.0, 0.0)), (true, true));
    }

    #[test]
    fn the_charge_taken_is_that_of_the_worse_edge() {
        let charge = Edges::new(8.0 * PS, 6.0 * PS);
        assert_eq!(charge_taken(Edges::new(-5.0 * PS, 20.0 * PS), charge), 8.0 * PS);
        assert_eq!(charge_taken(Edges::new(20.0 * PS, -5.0 * PS), charge), 6.0 * PS);
        // the same slacks against the other charge order
        let swapped = Edges::new(6.0 * PS, 8.0 * PS);
        assert_eq!(charge_taken(Edges::new(-5.0 * PS, 20.0 * PS), swapped), 6.0 * PS);
        assert_eq!(charge_taken(Edges::new(20.0 * PS, -5.0 * PS), swapped), 8.0 * PS);
    }

    #[test]
    fn skew_in_the_flip_flop_hold_row() {
        // skew below the hold: 10 - (30 - 100 + 20) = 60 ps; with its sign flipped it would be 100
        assert!(near(flip_flop_hold_slack(30.0 * PS, 100.0 * PS, 20.0 * PS, 10.0 * PS), 60.0 * PS));
        // skew above the hold, failing: 10 - (30 - 100 + 100) = -20 ps; flipped it would pass at 180
        assert!(near(flip_flop_hold_slack(30.0 * PS, 100.0 * PS, 100.0 * PS, 10.0 * PS), -20.0 * PS));
        // the two skews in the other order on a hold above both: 5 - (150 - 100 + 100) = -145 ps,
        // then 5 - (150 - 100 + 20) = -65 ps; more skew must never give more slack
        let large = flip_flop_hold_slack(150.0 * PS, 100.0 * PS, 100.0 * PS, 5.0 * PS);
        let small = flip_flop_hold_slack(150.0 * PS, 100.0 * PS, 20.0 * PS, 5.0 * PS);
        assert!(near(large, -145.0 * PS) && near(small, -65.0 * PS) && large < small);
        // just past the limit: tcd 0.1 ps short of thold - tccq + tskew = 50 ps
        assert!(near(flip_flop_hold_slack(30.0 * PS, 100.0 * PS, 120.0 * PS, 49.9 * PS), -0.1 * PS));
    }

    #[test]
    fn the_capture_delay_in_both_flip_flop_rows() {
        // max-delay: 750 + 100 - (160 + 8 + 40 + 20) - 400 = 222 ps, 122 ps without the delay
        // and 22 ps with its sign flipped
        assert!(near(delayed_setup_slack(750.0 * PS, 100.0 * PS, 160.0 * PS, 8.0 * PS, 40.0 * PS, 20.0 * PS, 400.0 * PS), 222.0 * PS));
        assert!(near(delayed_setup_slack(750.0 * PS, 0.0, 160.0 * PS, 8.0 * PS, 40.0 * PS, 20.0 * PS, 400.0 * PS), 122.0 * PS));
        assert!(near(delayed_setup_slack(750.0 * PS, -100.0 * PS, 160.0 * PS, 8.0 * PS, 40.0 * PS, 20.0 * PS, 400.0 * PS), 22.0 * PS));
        // a stage delay 0.1 ps past the 622 ps the delayed row allows
        assert!(near(delayed_setup_slack(750.0 * PS, 100.0 * PS, 160.0 * PS, 8.0 * PS, 40.0 * PS, 20.0 * PS, 622.1 * PS), -0.1 * PS));

        // min-delay: the path gives 100 + 60 - 20 - 100 = 40 ps of hold, so a hold of 30 ps
        // leaves 10 ps, 110 ps without the delay and 210 ps with its sign flipped
        assert!(near(delayed_hold_slack(30.0 * PS, 100.0 * PS, 20.0 * PS, 100.0 * PS, 60.0 * PS), 10.0 * PS));
        assert!(near(delayed_hold_slack(30.0 * PS, 100.0 * PS, 20.0 * PS, 0.0, 60.0 * PS), 110.0 * PS));
        assert!(near(delayed_hold_slack(30.0 * PS, 100.0 * PS, 20.0 * PS, -100.0 * PS, 60.0 * PS), 210.0 * PS));
        // a negative hold, as in the knee: 100 + 60 - 0 - 170 = -10 ps given against -25 ps asked
        assert!(near(delayed_hold_slack(-25.0 * PS, 100.0 * PS, 0.0, 170.0 * PS, 60.0 * PS), 15.0 * PS));
        // tcd 0.1 ps short of the 50 ps the delayed row asks for
        assert!(near(delayed_hold_slack(30.0 * PS, 100.0 * PS, 20.0 * PS, 100.0 * PS, 49.9 * PS), -0.1 * PS));

        // The least period: 160 + 8 + 40 + 20 + 400 = 628 ps without the delay, 528 ps with
        // 100 ps of it, and 0.1 ps less fails the row. A delay longer than the whole row
        // leaves no period to the row, so zero stands and the pulse-width rows set it.
        let stage = FlopStage { tcq: Edges::new(160.0 * PS, 160.0 * PS), pushout: Edges::new(8.0 * PS, 8.0 * PS), setup: Edges::new(40.0 * PS, 40.0 * PS), tpd: Edges::new(400.0 * PS, 400.0 * PS) };
        assert!(near(delayed_least_period(20.0 * PS, 0.0, 750.0 * PS, &[stage]).unwrap(), 628.0 * PS));
        let least = delayed_least_period(20.0 * PS, 100.0 * PS, 750.0 * PS, &[stage]).unwrap();
        assert!(near(least, 528.0 * PS), "{least:e}");
        assert!(delayed_setup_slack(least - 0.1 * PS, 100.0 * PS, 160.0 * PS, 8.0 * PS, 40.0 * PS, 20.0 * PS, 400.0 * PS) < 0.0);
        assert_eq!(delayed_least_period(20.0 * PS, 700.0 * PS, 750.0 * PS, &[stage]).unwrap(), 0.0);
    }

    #[test]
    fn two_phase_rows() {
        // max-delay: 1000 - (210 + 200) - (450 + 140) = 0 ps exactly on the limit, then 0.1 ps past it
        assert!(near(two_phase_setup_slack(1000.0 * PS, 210.0 * PS, 200.0 * PS, 450.0 * PS, 140.0 * PS), 0.0));
        assert!(near(two_phase_setup_slack(1000.0 * PS, 210.0 * PS, 200.0 * PS, 450.1 * PS, 140.0 * PS), -0.1 * PS));
        // borrow bound: 1000 / 2 - (180 + 50 + 10) = 260 ps
        assert!(near(two_phase_borrow_bound(1000.0 * PS, 180.0 * PS, 50.0 * PS, 10.0 * PS), 260.0 * PS));
    }

    #[test]
    fn nonoverlap_is_subtracted_in_the_two_phase_hold_row() {
        // 5 - (40 - 100 - 50 + 10) = 105 ps; adding the nonoverlap instead would give 5 ps
        assert!(near(two_phase_hold_slack(40.0 * PS, 100.0 * PS, 50.0 * PS, 10.0 * PS, 5.0 * PS), 105.0 * PS));
        // a larger hold, failing: 30 - (250 - 100 - 20 + 10) = -110 ps; added, -150 ps
        assert!(near(two_phase_hold_slack(250.0 * PS, 100.0 * PS, 20.0 * PS, 10.0 * PS, 30.0 * PS), -110.0 * PS));
        // the least nonoverlap, 250 - 100 - 30 + 10 = 130 ps, leaves no slack, and 0.1 ps less fails
        let least = least_nonoverlap(250.0 * PS, 100.0 * PS, 30.0 * PS, 10.0 * PS);
        assert!(near(least, 130.0 * PS));
        assert!(near(two_phase_hold_slack(250.0 * PS, 100.0 * PS, least, 10.0 * PS, 30.0 * PS), 0.0));
        assert!(near(two_phase_hold_slack(250.0 * PS, 100.0 * PS, least - 0.1 * PS, 10.0 * PS, 30.0 * PS), -0.1 * PS));
    }

    #[test]
    fn pulsed_rows() {
        // overhead max(220, 190 + 60 - 150 + 10) = 220: 1000 - 220 - 700 = 80 ps
        assert!(near(pulsed_setup_slack(1000.0 * PS, Some(220.0 * PS), 190.0 * PS, 60.0 * PS, 150.0 * PS, 10.0 * PS, 700.0 * PS), 80.0 * PS));
        // a narrow pulse makes the second term the larger: max(220, 190 + 60 - 10 + 10 = 250), so 1000 - 250 - 750.1 = -0.1 ps
        assert!(near(pulsed_setup_slack(1000.0 * PS, Some(220.0 * PS), 190.0 * PS, 60.0 * PS, 10.0 * PS, 10.0 * PS, 750.1 * PS), -0.1 * PS));
        // launched from a settled input there is no tpdq term: 1000 - 110 - 700 = 190 ps, and a
        // tpd of 890.1 ps fails by 0.1 ps
        assert!(near(pulsed_setup_slack(1000.0 * PS, None, 190.0 * PS, 60.0 * PS, 150.0 * PS, 10.0 * PS, 700.0 * PS), 190.0 * PS));
        assert!(near(pulsed_setup_slack(1000.0 * PS, None, 190.0 * PS, 60.0 * PS, 150.0 * PS, 10.0 * PS, 890.1 * PS), -0.1 * PS));
        // min-delay: 250 - (-100 - 180 + 150 + 10) = 370 ps, and tcd 0.1 ps short of -120 ps fails
        assert!(near(pulsed_hold_slack(-100.0 * PS, 180.0 * PS, 150.0 * PS, 10.0 * PS, 250.0 * PS), 370.0 * PS));
        assert!(near(pulsed_hold_slack(-100.0 * PS, 180.0 * PS, 150.0 * PS, 10.0 * PS, -120.1 * PS), -0.1 * PS));
        // borrow bound: 150 - (60 + 10) = 80 ps
        assert!(near(pulsed_borrow_bound(150.0 * PS, 60.0 * PS, 10.0 * PS), 80.0 * PS));
    }

    #[test]
    fn the_worse_borrow_has_the_least_slack() {
        let (tight, loose) = (borrow(30.0 * PS, 40.0 * PS), borrow(-20.0 * PS, 80.0 * PS));
        assert_eq!(worse_borrow(&[tight, loose]), Some(tight));
        assert_eq!(worse_borrow(&[loose, tight]), Some(tight));
        assert_eq!(worse_borrow(&[]), None);
    }

    #[test]
    fn borrowing_takes_the_lesser_of_need_and_bound() {
        // need 30 ps under a bound of 80 ps: 30 ps borrowed, 50 ps to spare
        let below = borrow(30.0 * PS, 80.0 * PS);
        assert!(near(below.taken, 30.0 * PS) && near(below.slack, 50.0 * PS));
        // need 120 ps over a bound of 80 ps: 80 ps borrowed, and the path fails by 40 ps
        let above = borrow(120.0 * PS, 80.0 * PS);
        assert!(near(above.taken, 80.0 * PS) && near(above.slack, -40.0 * PS));
        // just past the bound
        assert!(near(borrow(80.1 * PS, 80.0 * PS).slack, -0.1 * PS));
        // data that wait 25 ps for the latch borrow nothing, and could come 105 ps later
        let early = borrow(-25.0 * PS, 80.0 * PS);
        assert!(early.taken == 0.0 && early.need == 0.0 && near(early.slack, 105.0 * PS));
        // a setup longer than the pulse: the bound is -15 ps, so data 20 ps before the
        // opening edge pass by 5 ps and data 10 ps before it fail by 5 ps
        assert!(near(borrow(-20.0 * PS, -15.0 * PS).slack, 5.0 * PS));
        let late = borrow(-10.0 * PS, -15.0 * PS);
        assert!(late.taken == 0.0 && near(late.slack, -5.0 * PS));
    }

    fn hop(tcq: (f64, f64), tdq: (f64, f64), tpd: (f64, f64), inverting: bool) -> Hop {
        let ps = |(rise, fall): (f64, f64)| Edges::new(rise * PS, fall * PS);
        Hop { tcq: ps(tcq), tdq: ps(tdq), tpd: ps(tpd), inverting }
    }

    #[test]
    fn the_borrowing_walk() {
        // half period 500 ps, the same delays on both edges. The first half leaves at 190 and
        // arrives 190 + 400 - 500 = 90 ps into phase 2; the second leaves at max(190, 90 + 210)
        // = 300 and arrives 300 + 100 - 500 = -100 ps, so the first latch sends on its clock again
        let even = [hop((190.0, 190.0), (210.0, 210.0), (400.0, 400.0), false), hop((190.0, 190.0), (210.0, 210.0), (100.0, 100.0), true)];
        let walk = borrow_walk(500.0 * PS, &even).unwrap();
        assert!(near(walk.arrival[0], 90.0 * PS) && near(walk.arrival[1], -100.0 * PS), "{walk:?}");
        assert_eq!(walk.on_data, [false, true]);

        // unequal edges; the loop inverts, so the edges take turns. Q rising: 200 + 400 - 500
        // = 100, then max(200, 100 + 240) + 90 - 500 = -70 with D falling; Q falling: max(150,
        // -70 + 150) + 420 - 500 = 70, then max(150, 70 + 150) + 100 - 500 = -180; then Q
        // rising again at max(200, -180 + 240) = 200. The later arrivals are 100 and -70 ps.
        let uneven = [hop((200.0, 150.0), (240.0, 150.0), (400.0, 420.0), false), hop((200.0, 150.0), (240.0, 150.0), (100.0, 90.0), true)];
        let walk = borrow_walk(500.0 * PS, &uneven).unwrap();
        assert!(near(walk.arrival[0], 100.0 * PS) && near(walk.arrival[1], -70.0 * PS), "{walk:?}");
        assert!(near(walk.by_edge[0].rise, 100.0 * PS) && near(walk.by_edge[0].fall, 70.0 * PS));
        assert!(near(walk.by_edge[1].rise, -180.0 * PS) && near(walk.by_edge[1].fall, -70.0 * PS));
        assert_eq!(walk.on_data, [false, true]);

        // a loop of 210 + 400 + 210 + 300 = 1120 ps in a 1000 ps period grows every cycle
        let slow = [even[0], hop((190.0, 190.0), (210.0, 210.0), (300.0, 300.0), true)];
        assert!(borrow_walk(500.0 * PS, &slow).is_none());
    }

    #[test]
    fn least_period_by_bisection() {
        // a flip-flop path: 160 + 40 + 20 + 400 = 620 ps
        let least = least_period(0.0, 750.0 * PS, |tc| flip_flop_setup_slack(tc, 160.0 * PS, 0.0, 40.0 * PS, 20.0 * PS, 400.0 * PS) >= 0.0).unwrap();
        assert!(near(least, 620.0 * PS), "{least:e}");
        // starting below it
        let least = least_period(0.0, 100.0 * PS, |tc| tc >= 620.0 * PS).unwrap();
        assert!(near(least, 620.0 * PS));
        assert!(least_period(0.0, 100.0 * PS, |_| false).is_err());
    }

    /// setup 40 + 80 t and hold 160 - 180 t, in ps
    fn line(t: f64) -> Result<(f64, f64)> {
        Ok(((40.0 + 80.0 * t) * PS, (160.0 - 180.0 * t) * PS))
    }

    #[test]
    fn the_contour_pick_keeps_setup_and_hold_apart() {
        // 70 ps of hold to give: hold 70 at t = 0.5, where setup is 80 ps (setup above hold)
        let chosen = contour_pick(line, 70.0 * PS).unwrap().unwrap();
        assert!(near(chosen.setup, 80.0 * PS) && near(chosen.hold, 70.0 * PS), "{chosen:?}");
        // 115 ps: t = 0.25, setup 60 ps (setup below hold)
        let chosen = contour_pick(line, 115.0 * PS).unwrap().unwrap();
        assert!(near(chosen.setup, 60.0 * PS) && near(chosen.hold, 115.0 * PS), "{chosen:?}");
        // more than the far end asks: the setup end itself
        let chosen = contour_pick(line, 200.0 * PS).unwrap().unwrap();
        assert_eq!((chosen.t, chosen.setup, chosen.hold), (0.0, 40.0 * PS, 160.0 * PS));
        // 0.1 ps short of the hold end: no point
        assert!(contour_pick(line, -20.1 * PS).unwrap().is_none());
        // a contour that fails to answer fails the pick
        assert!(contour_pick(|_| anyhow::bail!("outside the traced slews"), 70.0 * PS).is_err());
    }
}
