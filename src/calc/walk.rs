//! The walk of a mixed path, element by element, on the two-phase clock. Each element takes
//! the first opening (latch) or rising (flip-flop) edge of its own phase strictly after the
//! edge of the element that launches into it. A flip-flop sends on at its edge plus tpcq + c,
//! and a latch at the later of its opening edge plus its clock-to-Q and its D arrival plus
//! tpdq + c, so data that come while it is open borrow time from the next segment. The same
//! walk without any charge gives the earliest arrivals, for each element's hold.

use super::dcalc::{sequencer, time_segment, Edges, SegmentTiming, Sequencer};
use super::library::Library;
use super::path::PathDesc;
use super::search::{base, borrow, constraints, data_to_q, launch_charge, least_period, Borrow, Constraints, PathTiming, PickOutcome, SegmentResult, SlewSource};
use anyhow::{bail, Context, Result};

/// A latch's D-to-Q at its setup bound is tpdq plus this share of it, by the latch's own
/// setup rule.
pub const LATCH_SHARE: f64 = crate::characterise::latch::PUSHOUT_SHARE;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    FlipFlop,
    Latch,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::FlipFlop => "flip-flop",
            Kind::Latch => "latch",
        }
    }
}

/// One element in plain numbers. Launching figures are by Q's edge and capturing ones by D's
/// edge; the first element captures nothing and the last launches nothing, so those are left
/// at zero.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Element {
    pub kind: Kind,
    pub phase: u8,
    pub tcq: Edges,
    /// a flip-flop's pushout at setup, charged on each launch
    pub pushout: Edges,
    /// a latch's plateau D-to-Q, tpdq
    pub data_to_q: Edges,
    pub setup: Edges,
    pub hold: Edges,
}

/// The stages between two elements: their delay by D's edge and whether they invert.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Hop {
    pub tpd: Edges,
    pub inverting: bool,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Clocking {
    pub period: f64,
    pub nonoverlap: f64,
    pub skew: f64,
}

/// What the walk found at one element. Times are from the first element's launching edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Visit {
    /// the opening (latch) or rising (flip-flop) edge it captures on; for the first element,
    /// the edge it launches on
    pub edge: f64,
    /// a latch's closing edge
    pub close: Option<f64>,
    /// latest and earliest arrival at D by D's edge (none for the first element)
    pub late: Option<Edges>,
    pub early: Option<Edges>,
    /// latch: the borrow of each D edge against its own bound
    pub borrows: Option<[Borrow; 2]>,
    /// flip-flop: edge less setup and skew, less the latest arrival, by D's edge
    pub setup_slack: Option<Edges>,
    /// earliest arrival less the closing (latch) or rising (flip-flop) edge one period back,
    /// its hold and the skew, by D's edge
    pub hold_slack: Option<Edges>,
    /// when Q moves, latest, by Q's edge (the last element's is worked like any other)
    pub depart: Edges,
    /// what the latest departure was charged beyond tcq0 or tpdq, by Q's edge: a
    /// flip-flop's c, or a latch's c where its Q followed D
    pub charged: Edges,
    /// a latch that sends some edge on through D, later than its clock-to-Q
    pub on_data: bool,
}

/// A latch whose data come past its bound: the walk cannot go on, because they miss its
/// window.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PastBound {
    pub element: usize,
    pub rising: bool,
    /// from the latch's opening edge
    pub arrival: f64,
    pub bound: f64,
}

impl std::fmt::Display for PastBound {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "D {} arrives {:.2} ps after the latch opens, past its borrow bound of {:.2} ps",
            if self.rising { "rise" } else { "fall" },
            self.arrival * 1e12,
            self.bound * 1e12
        )
    }
}

/// Half periods from the first element's edge to each element's edge: the first edge of its
/// phase strictly after the one before. Phase 1 edges fall on even half periods of the
/// period's grid, phase 2 edges on odd ones.
pub fn half_periods(phases: &[u8]) -> Vec<u32> {
    let parity = |phase: u8| u32::from(phase == 2);
    let Some(&first) = phases.first() else { return Vec::new() };
    let mut at = parity(first);
    let start = at;
    let mut out = vec![0];
    for &phase in &phases[1..] {
        at += 1;
        if at % 2 != parity(phase) {
            at += 1;
        }
        out.push(at - start);
    }
    out
}

/// The walk at one period. `share` is the part of tpdq charged to data that pass through a
/// latch: LATCH_SHARE for the latest arrivals, nothing for a plain reckoning.
pub fn walk(clocking: &Clocking, elements: &[Element], hops: &[Hop], share: f64) -> Result<Vec<Visit>, PastBound> {
    assert_eq!(elements.len(), hops.len() + 1, "one hop between each pair of elements");
    let (tc, skew) = (clocking.period, clocking.skew);
    let open = tc / 2.0 - clocking.nonoverlap;
    let phases: Vec<u8> = elements.iter().map(|e| e.phase).collect();
    let edges: Vec<f64> = half_periods(&phases).iter().map(|&h| f64::from(h) * tc / 2.0).collect();
    let by_edge = |f: &dyn Fn(bool) -> f64| Edges::new(f(true), f(false));

    // the first element sends on its own edge, a latch with its D settled
    let first = &elements[0];
    let charged = if first.kind == Kind::FlipFlop { first.pushout } else { Edges::default() };
    let mut visits = vec![Visit {
        edge: 0.0,
        close: (first.kind == Kind::Latch).then_some(open),
        late: None,
        early: None,
        borrows: None,
        setup_slack: None,
        hold_slack: None,
        depart: first.tcq + charged,
        charged,
        on_data: false,
    }];
    let mut early_depart = first.tcq;

    for (i, hop) in hops.iter().enumerate() {
        let element = &elements[i + 1];
        let edge = edges[i + 1];
        let from = visits[i].depart;
        let late = by_edge(&|d| from.get(d != hop.inverting) + hop.tpd.get(d));
        let early = by_edge(&|d| early_depart.get(d != hop.inverting) + hop.tpd.get(d));
        let mut visit = Visit { edge, close: None, late: Some(late), early: Some(early), borrows: None, setup_slack: None, hold_slack: None, depart: Edges::default(), charged: Edges::default(), on_data: false };
        match element.kind {
            Kind::FlipFlop => {
                visit.setup_slack = Some(by_edge(&|d| edge - element.setup.get(d) - skew - late.get(d)));
                visit.hold_slack = Some(by_edge(&|d| early.get(d) - (edge - tc + element.hold.get(d) + skew)));
                visit.charged = element.pushout;
                visit.depart = by_edge(&|q| edge + element.tcq.get(q)) + element.pushout;
                early_depart = by_edge(&|q| edge + element.tcq.get(q));
            }
            Kind::Latch => {
                let close = edge + open;
                let found = [true, false].map(|d| borrow(late.get(d) - edge, close - element.setup.get(d) - skew - edge));
                if let Some((k, past)) = found.iter().enumerate().find(|(_, b)| b.slack < 0.0) {
                    return Err(PastBound { element: i + 1, rising: k == 0, arrival: past.arrival, bound: past.bound });
                }
                visit.close = Some(close);
                visit.borrows = Some(found);
                visit.hold_slack = Some(by_edge(&|d| early.get(d) - (close - tc + element.hold.get(d) + skew)));
                let clocked = by_edge(&|q| edge + element.tcq.get(q));
                let through = by_edge(&|q| late.get(q) + (1.0 + share) * element.data_to_q.get(q));
                visit.depart = by_edge(&|q| clocked.get(q).max(through.get(q)));
                visit.charged = by_edge(&|q| if through.get(q) > clocked.get(q) { share * element.data_to_q.get(q) } else { 0.0 });
                visit.on_data = through.rise > clocked.rise || through.fall > clocked.fall;
                early_depart = by_edge(&|q| clocked.get(q).max(early.get(q) + element.data_to_q.get(q)));
            }
        }
        visits.push(visit);
    }
    Ok(visits)
}

/// Every flip-flop's setup holds; a latch past its bound has already stopped the walk.
pub fn setup_holds(visits: &[Visit]) -> bool {
    visits.iter().filter_map(|v| v.setup_slack).all(|s| s.min() >= 0.0)
}

/// The worst max-delay figure of the walk: a flip-flop's setup slack or a latch's borrow
/// slack, with the element it belongs to; the earlier element on a tie.
pub fn worst_max_delay(visits: &[Visit]) -> Option<(usize, f64)> {
    let mut worst: Option<(usize, f64)> = None;
    for (i, visit) in visits.iter().enumerate() {
        let slack = match (visit.setup_slack, visit.borrows) {
            (Some(setup), _) => setup.min(),
            (None, Some([rise, fall])) => rise.slack.min(fall.slack),
            _ => continue,
        };
        if worst.is_none_or(|w| slack < w.1) {
            worst = Some((i, slack));
        }
    }
    worst
}

/// The worst hold slack of the walk, with its element; the earlier element on a tie.
pub fn worst_hold(visits: &[Visit]) -> Option<(usize, f64)> {
    let mut worst: Option<(usize, f64)> = None;
    for (i, visit) in visits.iter().enumerate() {
        if let Some(slack) = visit.hold_slack.map(|h| h.min()) {
            if worst.is_none_or(|w| slack < w.1) {
                worst = Some((i, slack));
            }
        }
    }
    worst
}

/// The least period at which every latch keeps within its bound and every flip-flop's setup
/// holds, above two nonoverlaps. Hold is left out, because it does not improve with a longer
/// period: a flip-flop that feeds a phase 1 latch has less hold slack the longer it is.
pub fn least_mixed_period(clocking: &Clocking, elements: &[Element], hops: &[Hop], share: f64) -> Result<f64> {
    let floor = 2.0 * clocking.nonoverlap.max(0.0);
    least_period(floor, clocking.period, |tc| {
        let at = Clocking { period: tc, ..*clocking };
        tc > floor && walk(&at, elements, hops, share).is_ok_and(|visits| setup_holds(&visits))
    })
}

/// The least period at which the first capturing latch keeps within its bound, which is the
/// period where it borrows exactly up to it. None without a capturing latch.
pub fn bound_period(clocking: &Clocking, elements: &[Element], hops: &[Hop], share: f64) -> Result<Option<f64>> {
    let Some(first) = elements.iter().skip(1).position(|e| e.kind == Kind::Latch).map(|k| k + 1) else {
        return Ok(None);
    };
    let floor = 2.0 * clocking.nonoverlap.max(0.0);
    let period = least_period(floor, clocking.period, |tc| {
        let at = Clocking { period: tc, ..*clocking };
        tc > floor && !matches!(walk(&at, elements, hops, share), Err(past) if past.element == first)
    })?;
    Ok(Some(period))
}

/// The latest arrival at the last element's D by D's edge as OpenSTA reckons it. OpenSTA
/// starts every path afresh at the element that launches into that D, even a latch that
/// passes D on, and counts from that element's edge in the first period, which is half a
/// period in for phase 2.
pub fn sta_arrival(clocking: &Clocking, elements: &[Element], visits: &[Visit]) -> Edges {
    let last = visits.len() - 1;
    let late = visits[last].late.expect("the last element captures");
    let half = |phase: u8| if phase == 2 { clocking.period / 2.0 } else { 0.0 };
    let shift = visits[last - 1].edge + half(elements[0].phase) - half(elements[last - 1].phase);
    Edges::new(late.rise - shift, late.fall - shift)
}

/// Whether OpenSTA opens every latch of the path on the edge the walk takes. OpenSTA checks
/// a latch against the window whose closing edge first follows the launching edge, so a
/// latch on the same phase as the element before it (a flip-flop is on phase 1) would be
/// opened by that element's own edge, a period before the walk's.
pub fn opened_alike(elements: &[Element]) -> bool {
    elements.windows(2).all(|pair| !(pair[1].kind == Kind::Latch && pair[1].phase == pair[0].phase))
}

/// The mixed path's own figures, beside the segments' and rows' of PathTiming.
#[derive(Debug, Clone, PartialEq)]
pub struct Mixed {
    pub elements: Vec<Element>,
    pub hops: Vec<Hop>,
    pub clocking: Clocking,
    pub visits: Vec<Visit>,
    /// the least period with tpdq alone on every pass through a latch
    pub plain_period: f64,
    pub bound_period: Option<f64>,
}

fn element_label(path: &PathDesc, i: usize) -> String {
    let element = path.elements()[i];
    let short = element.cell.strip_prefix(crate::pending::CELL_PREFIX).unwrap_or(&element.cell);
    format!("path {}, element {i} ({short}, phase {})", path.name, element.phase.unwrap_or(0))
}

fn kind_of(sequencer: &Sequencer, phase: u8, label: &str) -> Result<Kind> {
    if sequencer.is_flip_flop() {
        if phase != 1 {
            bail!("{label}: a flip-flop takes phase 1's rising edge, not phase {phase}");
        }
        Ok(Kind::FlipFlop)
    } else if sequencer.is_high_latch() {
        Ok(Kind::Latch)
    } else {
        bail!("{label}: {} is neither a rising-edge flip-flop nor a latch transparent while its clock is high", sequencer.cell.name)
    }
}

/// Times a mixed path: the numbers of every element and segment from the library, then the
/// walk at the path's period, its least period and the period at which its first latch
/// borrows up to its bound.
pub fn time_mixed(library: &Library, path: &PathDesc) -> Result<PathTiming> {
    let clock_slew = path.clock_slew;
    let clocking = Clocking { period: path.period, nonoverlap: path.nonoverlap.expect("checked by the path reader"), skew: path.skew };
    let described = path.elements();

    // segments
    let mut timings: Vec<SegmentTiming> = Vec::new();
    for (k, segment) in path.segments.iter().enumerate() {
        let here = format!("path {}, segment {k}", path.name);
        timings.push(time_segment(library, segment, clock_slew, &here)?);
    }

    // elements
    let mut elements = Vec::new();
    let mut results: Vec<SegmentResult> = Vec::new();
    for (i, described) in described.iter().enumerate() {
        let label = element_label(path, i);
        let sequencer = sequencer(library, &described.cell).with_context(|| label.clone())?;
        let phase = described.phase.expect("checked by the path reader");
        let kind = kind_of(&sequencer, phase, &label)?;
        let mut element = Element { kind, phase, tcq: Edges::default(), pushout: Edges::default(), data_to_q: Edges::default(), setup: Edges::default(), hold: Edges::default() };
        if i > 0 {
            let capture = constraints(&sequencer, &timings[i - 1], clock_slew, &label)?;
            element.setup = capture.setup;
            element.hold = capture.hold;
            results[i - 1].constraints = capture;
        }
        if i < path.segments.len() {
            let timing = &timings[i];
            element.tcq = timing.launch.delay;
            let mut result = base(timing.clone(), Constraints { setup: Edges::default(), hold: Edges::default() });
            match (kind, i) {
                (Kind::FlipFlop, _) => {
                    let (d_slew, from) = match (i, path.segments[0].launch.d_slew) {
                        (0, Some(slew)) => (Edges::new(slew, slew), SlewSource::Given),
                        (0, None) => (timing.data_slew, SlewSource::Capturing),
                        _ => (timings[i - 1].data_slew, SlewSource::SegmentBefore),
                    };
                    let charge = launch_charge(library, &sequencer, d_slew, from, clock_slew, &label)?;
                    element.pushout = charge.pushout;
                    result.charge = Some(charge);
                }
                (Kind::Latch, 0) => {
                    if path.segments[0].launch.d_slew.is_some() {
                        bail!("{label}: d_slew sets the pushout charged to a launching flip-flop, and this latch launches its settled D on its clock");
                    }
                }
                (Kind::Latch, _) => {
                    let dq = data_to_q(&sequencer, timings[i - 1].data_slew, timing.launch_load(), &label)?;
                    element.data_to_q = dq;
                    result.data_to_q = Some(dq);
                }
            }
            results.push(result);
        }
        elements.push(element);
    }
    let hops: Vec<Hop> = timings.iter().map(|t| Hop { tpd: t.stage_delay, inverting: t.inverting }).collect();

    // the walk at the path's period
    let visits = walk(&clocking, &elements, &hops, LATCH_SHARE).map_err(|past| anyhow::anyhow!("{}: {past}", element_label(path, past.element)))?;
    for (k, result) in results.iter_mut().enumerate() {
        let visit = &visits[k + 1];
        let late = visit.late.expect("every capture has an arrival");
        // the segment's arrival leaves out the launching flip-flop's own charge, which
        // charged_arrival adds back
        let launch = result.charge.map_or(Edges::default(), |c| c.pushout);
        let inverting = result.timing.inverting;
        result.arrival = Edges::new(late.rise - launch.get(!inverting), late.fall - launch.get(inverting));
        result.setup_slack = visit.setup_slack;
        result.hold_slack = visit.hold_slack.expect("every capture checks its hold");
        if let Some([rise, fall]) = visit.borrows {
            result.borrows = vec![rise, fall];
            result.borrow = Some(if fall.slack < rise.slack { fall } else { rise });
        }
    }

    let least = least_mixed_period(&clocking, &elements, &hops, LATCH_SHARE)?;
    let plain_period = least_mixed_period(&clocking, &elements, &hops, 0.0)?;
    let bound_period = bound_period(&clocking, &elements, &hops, LATCH_SHARE)?;
    let setup_slack = worst_max_delay(&visits).map_or(f64::INFINITY, |w| w.1);
    let hold_slack = worst_hold(&visits).map_or(f64::INFINITY, |w| w.1);
    Ok(PathTiming {
        path: path.clone(),
        segments: results,
        loop_slack: None,
        loop_inverts: false,
        setup_slack,
        hold_slack,
        least_period: least,
        least_nonoverlap: None,
        pick: PickOutcome::NotApplicable,
        walk: None,
        pipeline_period: None,
        pulse_rows: Vec::new(),
        mixed: Some(Mixed { elements, hops, clocking, visits, plain_period, bound_period }),
    })
}

#[cfg(test)]
mod tests {
    use super::super::search::two_phase_setup_slack;
    use super::*;

    const PS: f64 = 1e-12;

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-6 * PS
    }

    fn ps(rise: f64, fall: f64) -> Edges {
        Edges::new(rise * PS, fall * PS)
    }

    fn flop(tcq: f64, setup: f64, hold: f64) -> Element {
        Element { kind: Kind::FlipFlop, phase: 1, tcq: ps(tcq, tcq), pushout: Edges::default(), data_to_q: Edges::default(), setup: ps(setup, setup), hold: ps(hold, hold) }
    }

    fn latch(phase: u8, tcq: f64, tdq: f64, setup: f64, hold: f64) -> Element {
        Element { kind: Kind::Latch, phase, tcq: ps(tcq, tcq), pushout: Edges::default(), data_to_q: ps(tdq, tdq), setup: ps(setup, setup), hold: ps(hold, hold) }
    }

    fn hop(tpd: f64) -> Hop {
        Hop { tpd: ps(tpd, tpd), inverting: false }
    }

    fn clocking(period: f64, nonoverlap: f64, skew: f64) -> Clocking {
        Clocking { period: period * PS, nonoverlap: nonoverlap * PS, skew: skew * PS }
    }

    /// A flip-flop on phase 1, 200 ps to a latch on phase 2, 1100 ps to a flip-flop: Tc 2000,
    /// tpcq = tpdq = 300, setup 100, nonoverlap 100, skew 0 (ps).
    fn review() -> (Clocking, Vec<Element>, Vec<Hop>) {
        (clocking(2000.0, 100.0, 0.0), vec![flop(300.0, 100.0, 0.0), latch(2, 300.0, 300.0, 100.0, 0.0), flop(300.0, 100.0, 0.0)], vec![hop(200.0), hop(1100.0)])
    }

    #[test]
    fn each_element_captures_on_the_first_edge_of_its_phase_after_the_one_before() {
        // flip-flop to a phase 1 latch: the next period, not the edge it launched on
        assert_eq!(half_periods(&[1, 1]), [0, 2]);
        assert_eq!(half_periods(&[1, 2, 1]), [0, 1, 2]);
        assert_eq!(half_periods(&[1, 1, 2, 1]), [0, 2, 3, 4]);
        // a phase 2 start counts from its own edge
        assert_eq!(half_periods(&[2, 1]), [0, 1]);
        assert_eq!(half_periods(&[2, 2, 1]), [0, 2, 3]);
        assert!(half_periods(&[]).is_empty());
    }

    #[test]
    fn the_reviewed_path_fails_at_its_capturing_flip_flop() {
        let (clock, elements, hops) = review();
        // the two-phase row passes it: 200 + 1100 <= 2000 - 2 * 300, with 400 ps borrowed
        // against a bound of 2000 / 2 - (100 + 100) = 800 ps
        assert!(near(two_phase_setup_slack(2000.0 * PS, 300.0 * PS, 300.0 * PS, 200.0 * PS, 1100.0 * PS), 100.0 * PS));
        // The latch opens at 1000 with its D there since 500, so Q moves at 1300 and D reaches
        // the flip-flop at 2400, which samples at 2000 less its setup of 100.
        let visits = walk(&clock, &elements, &hops, LATCH_SHARE).unwrap();
        assert!(near(visits[1].edge, 1000.0 * PS) && near(visits[1].late.unwrap().rise, 500.0 * PS));
        assert!(near(visits[1].depart.rise, 1300.0 * PS) && !visits[1].on_data && visits[1].charged == Edges::default());
        assert_eq!(visits[1].borrows.unwrap()[0].taken, 0.0);
        assert!(near(visits[2].edge, 2000.0 * PS) && near(visits[2].late.unwrap().rise, 2400.0 * PS));
        let slack = visits[2].setup_slack.unwrap();
        assert!(near(slack.rise, -500.0 * PS) && near(slack.fall, -500.0 * PS), "{slack:?}");
        assert!(!setup_holds(&visits));
        let (at, worst) = worst_max_delay(&visits).unwrap();
        assert!(at == 2 && near(worst, -500.0 * PS));

        // It works from 3000 ps: the latch opens at 1500, and 1800 + 1100 = 3000 - 100.
        // Nothing passes through the latch, so its charge costs nothing there.
        let least = least_mixed_period(&clock, &elements, &hops, LATCH_SHARE).unwrap();
        assert!(near(least, 3000.0 * PS), "{least:e}");
        assert!(near(least_mixed_period(&clock, &elements, &hops, 0.0).unwrap(), least));
        let short = Clocking { period: least - 0.1 * PS, ..clock };
        assert!(!setup_holds(&walk(&short, &elements, &hops, LATCH_SHARE).unwrap()));
    }

    #[test]
    fn a_latch_within_its_bound_borrows_and_one_just_past_it_stops_the_walk() {
        // 300 ps clock-to-Q and 1499.9 ps of stages into a phase 2 latch that opens at 1000:
        // 799.9 ps borrowed against a bound of 1000 - (100 + 100 + 0) = 800 ps
        let (clock, mut elements, _) = review();
        elements.truncate(2);
        let visits = walk(&clock, &elements, &[hop(1499.9)], LATCH_SHARE).unwrap();
        let [rise, fall] = visits[1].borrows.unwrap();
        assert!(near(rise.taken, 799.9 * PS) && near(rise.bound, 800.0 * PS) && near(rise.slack, 0.1 * PS) && near(fall.slack, 0.1 * PS));
        // 0.2 ps more is 0.1 ps past the bound
        let past = walk(&clock, &elements, &[hop(1500.1)], LATCH_SHARE).unwrap_err();
        assert_eq!((past.element, past.rising), (1, true));
        assert!(near(past.arrival, 800.1 * PS) && near(past.bound, 800.0 * PS));
        assert_eq!(past.to_string(), "D rise arrives 800.10 ps after the latch opens, past its borrow bound of 800.00 ps");
        // skew narrows the bound: 20 ps of it puts the first case 19.9 ps past
        let skewed = Clocking { skew: 20.0 * PS, ..clock };
        assert!(near(walk(&skewed, &elements, &[hop(1499.9)], LATCH_SHARE).unwrap_err().bound, 780.0 * PS));
    }

    #[test]
    fn a_latch_at_its_bound_is_charged_tpdq_plus_c() {
        // D at the bound, 800 ps after the latch opens at 1000: Q follows at 1800 + 1.1 * 300
        let (clock, mut elements, _) = review();
        elements.truncate(2);
        let visits = walk(&clock, &elements, &[hop(1500.0)], LATCH_SHARE).unwrap();
        let at = &visits[1];
        assert!(near(at.borrows.unwrap()[0].slack, 0.0));
        assert!(near(at.depart.rise, 2130.0 * PS) && near(at.charged.rise, 30.0 * PS) && at.on_data, "{at:?}");
        // without the share it is the plateau's tpdq
        let plain = walk(&clock, &elements, &[hop(1500.0)], 0.0).unwrap();
        assert!(near(plain[1].depart.rise, 2100.0 * PS) && plain[1].charged.rise == 0.0);
        // and a launching flip-flop carries its own c on the same Q edge
        let mut charged = elements.clone();
        charged[0].pushout = ps(12.0, 7.0);
        let visits = walk(&clock, &charged, &[hop(1400.0)], LATCH_SHARE).unwrap();
        assert!(near(visits[0].depart.rise, 312.0 * PS) && near(visits[0].depart.fall, 307.0 * PS));
        assert!(near(visits[1].late.unwrap().rise, 1712.0 * PS) && near(visits[1].early.unwrap().rise, 1700.0 * PS));
    }

    #[test]
    fn the_worse_of_two_unequal_slacks_in_either_order() {
        // three flip-flops on one clock, Tc 1000, tcq 100, setup 50 ps: 600 ps of stages leaves
        // 250 ps, 800 ps leaves 50 ps
        let clock = clocking(1000.0, 50.0, 0.0);
        let elements = vec![flop(100.0, 50.0, 20.0); 3];
        for (hops, at) in [([hop(600.0), hop(800.0)], 2), ([hop(800.0), hop(600.0)], 1)] {
            let visits = walk(&clock, &elements, &hops, LATCH_SHARE).unwrap();
            let (element, slack) = worst_max_delay(&visits).unwrap();
            assert!(element == at && near(slack, 50.0 * PS), "{element} {slack:e}");
            // the faster segment has the less hold slack: 100 + 600 - 20 = 680 ps
            let (element, slack) = worst_hold(&visits).unwrap();
            assert!(element == 3 - at && near(slack, 680.0 * PS), "{element} {slack:e}");
        }
        // a latch's borrow slack against a flip-flop's setup slack, either the worse
        let mixed = vec![flop(100.0, 50.0, 20.0), latch(2, 100.0, 100.0, 50.0, 0.0), flop(100.0, 50.0, 20.0)];
        // borrow: 100 + 450 - 500 = 50 against 500 - 100 = 400, so 350 ps to spare; setup:
        // the latch sends at 550 + 110, and 660 + 100 = 760 leaves 1000 - 50 - 760 = 190 ps
        let visits = walk(&clock, &mixed, &[hop(450.0), hop(100.0)], LATCH_SHARE).unwrap();
        assert_eq!(worst_max_delay(&visits).map(|w| w.0), Some(2));
        assert!(near(worst_max_delay(&visits).unwrap().1, 190.0 * PS));
        // with a setup of 340 ps the latch's bound is 950 - 340 - 500 = 110 ps, so it has 60 ps
        // to spare and is the worse
        let mut tight = mixed.clone();
        tight[1].setup = ps(340.0, 340.0);
        let visits = walk(&clock, &tight, &[hop(450.0), hop(100.0)], LATCH_SHARE).unwrap();
        let (element, slack) = worst_max_delay(&visits).unwrap();
        assert!(element == 1 && near(slack, 60.0 * PS), "{element} {slack:e}");
        assert!(near(visits[2].setup_slack.unwrap().rise, 190.0 * PS));
    }

    #[test]
    fn each_element_checks_its_hold_one_period_back() {
        // a flip-flop into a phase 1 latch: D at 100 + 300 = 400 ps, before the latch's
        // closing one period back (500 - 50 = 450) plus its hold of -20, so 30 ps short
        let clock = clocking(1000.0, 50.0, 0.0);
        let elements = vec![flop(100.0, 50.0, 0.0), latch(1, 150.0, 200.0, 60.0, -20.0), flop(100.0, 50.0, 40.0)];
        let visits = walk(&clock, &elements, &[hop(300.0), hop(30.0)], LATCH_SHARE).unwrap();
        assert!(near(visits[1].hold_slack.unwrap().rise, -30.0 * PS), "{:?}", visits[1].hold_slack);
        // the latch opens at 1000 with D waiting, so the flip-flop at 2000 sees D at 1180 ps,
        // against its edge one period back (1000), its hold of 40 and no skew: 140 ps
        assert!(near(visits[2].hold_slack.unwrap().rise, 140.0 * PS));
        // skew comes off both: 10 ps of it leaves -40 and 130 ps
        let skewed = walk(&Clocking { skew: 10.0 * PS, ..clock }, &elements, &[hop(300.0), hop(30.0)], LATCH_SHARE).unwrap();
        assert!(near(skewed[1].hold_slack.unwrap().rise, -40.0 * PS) && near(skewed[2].hold_slack.unwrap().rise, 130.0 * PS));
        assert_eq!(worst_hold(&skewed).map(|w| w.0), Some(1));
        // the earliest arrival never carries a charge: a latch passing D on at its plateau
        // (D at 1350 ps, so Q at 1550 ps earliest and 1570 ps latest)
        let through = walk(&clock, &elements, &[hop(1250.0), hop(30.0)], LATCH_SHARE).unwrap();
        assert!(near(through[2].early.unwrap().rise, 1580.0 * PS) && near(through[2].late.unwrap().rise, 1600.0 * PS), "{:?}", through[2]);
    }

    #[test]
    fn opensta_counts_each_arrival_from_the_element_before_in_the_first_period() {
        // the reviewed path: D reaches the flip-flop at 2400 ps from the latch, which opened at
        // 1000 ps on phase 2, half a period into OpenSTA's first period as well
        let (clock, elements, hops) = review();
        let visits = walk(&clock, &elements, &hops, LATCH_SHARE).unwrap();
        assert!(near(sta_arrival(&clock, &elements, &visits).rise, 2400.0 * PS));
        // from a phase 1 latch opened a period after the first edge, a period less: the latch
        // opens at 2000 with D there since 1300, and D reaches the flip-flop at 2400
        let section = vec![flop(300.0, 100.0, 0.0), latch(1, 300.0, 300.0, 100.0, 0.0), flop(300.0, 100.0, 0.0)];
        let visits = walk(&clock, &section, &[hop(1000.0), hop(100.0)], LATCH_SHARE).unwrap();
        assert!(near(visits[2].late.unwrap().rise, 2400.0 * PS), "{:?}", visits[2].late);
        assert!(near(sta_arrival(&clock, &section, &visits).rise, 400.0 * PS));
        // OpenSTA opens that phase 1 latch on the flip-flop's edge, and the phase 2 one as the walk
        assert!(!opened_alike(&section) && opened_alike(&elements));
        assert!(!opened_alike(&[latch(2, 1.0, 1.0, 1.0, 0.0), latch(2, 1.0, 1.0, 1.0, 0.0)]) && opened_alike(&[latch(2, 1.0, 1.0, 1.0, 0.0), flop(1.0, 1.0, 0.0)]));
    }

    #[test]
    fn the_bound_period_is_where_the_first_latch_borrows_all_it_may() {
        // a flip-flop at 300 ps and 1000 ps of stages into a phase 1 latch that opens at Tc,
        // with a bound of Tc/2 - (100 + 100): 1300 - Tc = Tc/2 - 200 at Tc = 1000 ps
        let clock = clocking(2000.0, 100.0, 0.0);
        let elements = vec![flop(300.0, 100.0, 0.0), latch(1, 300.0, 300.0, 100.0, 0.0)];
        let period = bound_period(&clock, &elements, &[hop(1000.0)], LATCH_SHARE).unwrap().unwrap();
        assert!(near(period, 1000.0 * PS), "{period:e}");
        let at = walk(&Clocking { period, ..clock }, &elements, &[hop(1000.0)], LATCH_SHARE).unwrap();
        assert!(near(at[1].borrows.unwrap()[0].slack, 0.0));
        assert!(walk(&Clocking { period: period - 0.1 * PS, ..clock }, &elements, &[hop(1000.0)], LATCH_SHARE).is_err());
        // no capturing latch, no bound period
        assert_eq!(bound_period(&clock, &[flop(300.0, 100.0, 0.0); 2], &[hop(100.0)], LATCH_SHARE).unwrap(), None);
    }
}
