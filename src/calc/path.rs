//! Path descriptions (tests/cases/paths/*.toml): the sequencing elements of a path, the cells
//! between them with their wires, and the clocking scheme with its numbers.

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// A stage between sequencing elements is written as a ring's stage is.
pub use crate::ring::Stage;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Scheme {
    #[serde(rename = "flip-flops")]
    FlipFlops,
    #[serde(rename = "two-phase")]
    TwoPhase,
    #[serde(rename = "pulsed")]
    Pulsed,
    /// flip-flops and two-phase latches in one chain
    #[serde(rename = "mixed")]
    Mixed,
}

impl Scheme {
    pub fn name(self) -> &'static str {
        match self {
            Scheme::FlipFlops => "flip-flops",
            Scheme::TwoPhase => "two-phase",
            Scheme::Pulsed => "pulsed",
            Scheme::Mixed => "mixed",
        }
    }
}

/// One timed path. Times in seconds, capacitances in farads.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathDesc {
    pub name: String,
    pub scheme: Scheme,
    /// the cycle time Tc
    pub period: f64,
    /// tskew, the clock uncertainty between launching and capturing elements (not negative)
    pub skew: f64,
    /// slew of the ideal clocks at every clock pin
    pub clock_slew: f64,
    /// flip-flops only: how late the capturing clock is on the launching one, a fixed delay
    /// taken in both rows with its sign, unlike the skew
    #[serde(default, skip_serializing_if = "is_zero")]
    pub capture_delay: f64,
    /// two-phase and mixed: the time both phases are low between one phase falling and the
    /// other rising
    #[serde(default)]
    pub nonoverlap: Option<f64>,
    /// pulsed only: the width of the clock pulse
    #[serde(default)]
    pub pulse_width: Option<f64>,
    /// a pulsed-latch path has one segment; a flip-flop path has one, or a chain of several
    /// in which each capturing flip-flop launches the next segment; a two-phase loop has two,
    /// the first launched on phase 1 and captured on phase 2, the second back again
    pub segments: Vec<Segment>,
}

/// From one sequencing element's output, through the stages, to the next one's D.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Segment {
    pub launch: Element,
    #[serde(default)]
    pub stages: Vec<Stage>,
    pub capture: Element,
    /// flip-flops only: other launching flip-flops whose stages end on another input of this
    /// segment's last stage
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub side: Vec<Side>,
}

/// A second launching flip-flop and its stages, ending on input `pin` of stage `stage` of
/// the segment, which must be the segment's last stage.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Side {
    pub launch: Element,
    #[serde(default)]
    pub stages: Vec<Stage>,
    pub stage: usize,
    pub pin: String,
}

fn is_zero(value: &f64) -> bool {
    *value == 0.0
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Element {
    pub cell: String,
    /// farads of wire on the element's Q net (a capturing element's own Q is not timed)
    #[serde(default)]
    pub wire: f64,
    /// the first launching flip-flop's own D slew in seconds, at which its pushout is charged;
    /// without it the capturing D slew of the same edge stands in, as in a pipeline of like
    /// segments. A later flip-flop of a chain takes the D slew of the segment before.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub d_slew: Option<f64>,
    /// mixed paths only: the phase of the two-phase clock the element is on, 1 or 2. A latch
    /// is open while its phase is high, and a flip-flop takes phase 1's rising edge, so it
    /// states phase 1.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub phase: Option<u8>,
}

impl PathDesc {
    pub fn load(path: &Path) -> Result<PathDesc> {
        let text = std::fs::read_to_string(path).with_context(|| format!("path description {}: cannot read", path.display()))?;
        PathDesc::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<PathDesc> {
        let path: PathDesc = toml::from_str(text).map_err(|e| anyhow!("path description {origin}: {e}"))?;
        path.check().with_context(|| format!("path description {origin}"))?;
        Ok(path)
    }

    fn check(&self) -> Result<()> {
        let name = &self.name;
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("path name {name:?} must be letters, digits and underscores");
        }
        let time = |what: &str, value: f64, least: f64| -> Result<()> {
            if !(value.is_finite() && value >= least) {
                bail!("path {name}: {what} {value} is not a time of at least {least}");
            }
            Ok(())
        };
        time("period", self.period, f64::MIN_POSITIVE)?;
        time("skew", self.skew, 0.0)?;
        time("clock slew", self.clock_slew, f64::MIN_POSITIVE)?;
        time("capture delay", self.capture_delay, 0.0)?;
        let segments = self.segments.len();
        match self.scheme {
            Scheme::FlipFlops if segments == 0 => bail!("path {name}: a flip-flop path has at least one segment"),
            Scheme::Pulsed if segments != 1 => bail!("path {name}: a pulsed path has one segment, not {segments}"),
            Scheme::TwoPhase if segments != 2 => bail!("path {name}: a two-phase loop has two segments, not {segments}"),
            Scheme::Mixed if segments == 0 => bail!("path {name}: a mixed path has at least one segment"),
            _ => {}
        }
        match (self.scheme, self.nonoverlap, self.pulse_width) {
            (Scheme::TwoPhase | Scheme::Mixed, Some(nonoverlap), None) => {
                if !nonoverlap.is_finite() {
                    bail!("path {name}: nonoverlap {nonoverlap} is not a time");
                }
                if 2.0 * nonoverlap >= self.period {
                    bail!("path {name}: two nonoverlaps of {nonoverlap} leave no phase in a period of {}", self.period);
                }
            }
            (Scheme::TwoPhase, _, _) => bail!("path {name}: a two-phase loop states its nonoverlap and no pulse width"),
            (Scheme::Mixed, _, _) => bail!("path {name}: a mixed path states the nonoverlap of its two phases and no pulse width"),
            (Scheme::Pulsed, None, Some(width)) => {
                time("pulse width", width, f64::MIN_POSITIVE)?;
                if width >= self.period {
                    bail!("path {name}: pulse width {width} is not shorter than the period {}", self.period);
                }
            }
            (Scheme::Pulsed, _, _) => bail!("path {name}: a pulsed-latch path states its pulse width and no nonoverlap"),
            (Scheme::FlipFlops, None, None) => {}
            (Scheme::FlipFlops, _, _) => bail!("path {name}: a flip-flop path has neither nonoverlap nor pulse width"),
        }
        if self.scheme == Scheme::TwoPhase {
            let (first, second) = (&self.segments[0], &self.segments[1]);
            if first.capture.cell != second.launch.cell || second.capture.cell != first.launch.cell {
                bail!("path {name}: the second segment must start at the first one's capturing latch and end at its launching latch");
            }
        }
        if self.scheme == Scheme::Mixed {
            self.check_phases()?;
        }
        if matches!(self.scheme, Scheme::FlipFlops | Scheme::Mixed) {
            for (k, pair) in self.segments.windows(2).enumerate() {
                if pair[1].launch.cell != pair[0].capture.cell {
                    let element = if self.scheme == Scheme::Mixed { "element" } else { "flip-flop" };
                    bail!("path {name}: segment {} must start at the {element} that captures segment {k}", k + 1);
                }
                if pair[1].launch.d_slew.is_some() {
                    bail!("path {name}: segment {} takes its launching D slew from segment {k}, so it takes no d_slew", k + 1);
                }
            }
        }
        if self.capture_delay != 0.0 && (self.scheme != Scheme::FlipFlops || segments > 1) {
            bail!("path {name}: a capture delay is taken on a flip-flop path of one segment only");
        }
        self.check_sides()?;
        for (k, segment) in self.segments.iter().enumerate() {
            let wire = |what: String, value: f64| -> Result<()> {
                if !(value.is_finite() && value >= 0.0) {
                    bail!("path {name}, segment {k}: {what} wire {value} is not a capacitance");
                }
                Ok(())
            };
            if self.scheme != Scheme::Mixed && (segment.launch.phase.is_some() || segment.capture.phase.is_some()) {
                bail!("path {name}, segment {k}: only the elements of a mixed path state a phase");
            }
            wire("launch".into(), segment.launch.wire)?;
            if segment.capture.wire != 0.0 {
                bail!("path {name}, segment {k}: a capturing element's Q is timed only as the next segment's launch, so its wire goes there");
            }
            if segment.capture.d_slew.is_some() {
                bail!("path {name}, segment {k}: a capturing element's D slew comes from the stages, so it takes no d_slew");
            }
            if let Some(slew) = segment.launch.d_slew {
                if !matches!(self.scheme, Scheme::FlipFlops | Scheme::Mixed) {
                    bail!("path {name}, segment {k}: d_slew sets the pushout charged to a launching flip-flop, and a latch launch is not charged");
                }
                time("launching D slew", slew, f64::MIN_POSITIVE)?;
            }
            for (j, stage) in segment.stages.iter().enumerate() {
                wire(format!("stage {j}"), stage.wire)?;
                if stage.ties.contains_key(&stage.pin) {
                    bail!("path {name}, segment {k}, stage {j}: pin {} is on the path and tied as well", stage.pin);
                }
            }
        }
        Ok(())
    }

    fn check_sides(&self) -> Result<()> {
        let name = &self.name;
        for (k, segment) in self.segments.iter().enumerate() {
            if segment.side.is_empty() {
                continue;
            }
            if self.scheme != Scheme::FlipFlops || self.segments.len() > 1 {
                bail!("path {name}, segment {k}: a side launch is taken on a flip-flop path of one segment only");
            }
            let Some(last) = segment.stages.len().checked_sub(1) else {
                bail!("path {name}, segment {k}: a side launch needs a stage to end on, and the segment has none");
            };
            let joined = &segment.stages[last];
            let mut driven = vec![joined.pin.as_str()];
            for (j, side) in segment.side.iter().enumerate() {
                let here = format!("path {name}, segment {k}, side {j}");
                if side.stage != last {
                    bail!("{here}: it ends on stage {}, and a side launch must reach the segment's last stage, {last}", side.stage);
                }
                if driven.contains(&side.pin.as_str()) {
                    bail!("{here}: pin {} of stage {last} is already on the path", side.pin);
                }
                if joined.ties.contains_key(&side.pin) {
                    bail!("{here}: pin {} of stage {last} is tied, so no side launch can drive it", side.pin);
                }
                driven.push(&side.pin);
                if !(side.launch.wire.is_finite() && side.launch.wire >= 0.0) {
                    bail!("{here}: launch wire {} is not a capacitance", side.launch.wire);
                }
                if let Some(slew) = side.launch.d_slew {
                    if !(slew.is_finite() && slew > 0.0) {
                        bail!("{here}: launching D slew {slew} is not a time of at least {}", f64::MIN_POSITIVE);
                    }
                }
                for (i, stage) in side.stages.iter().enumerate() {
                    if !(stage.wire.is_finite() && stage.wire >= 0.0) {
                        bail!("{here}, stage {i}: wire {} is not a capacitance", stage.wire);
                    }
                    if stage.ties.contains_key(&stage.pin) {
                        bail!("{here}, stage {i}: pin {} is on the path and tied as well", stage.pin);
                    }
                }
            }
        }
        Ok(())
    }

    /// Every element of a mixed path states phase 1 or 2, and each segment after the first
    /// starts on the phase of the element that captures the segment before.
    fn check_phases(&self) -> Result<()> {
        let name = &self.name;
        for (k, segment) in self.segments.iter().enumerate() {
            for (role, element) in [("launching", &segment.launch), ("capturing", &segment.capture)] {
                match element.phase {
                    Some(1 | 2) => {}
                    Some(other) => bail!("path {name}, segment {k}: the {role} element's phase is {other}, where a two-phase clock has phases 1 and 2"),
                    None => bail!("path {name}, segment {k}: the {role} element states no phase (1 or 2; a flip-flop takes phase 1)"),
                }
            }
        }
        for (k, pair) in self.segments.windows(2).enumerate() {
            if pair[1].launch.phase != pair[0].capture.phase {
                bail!("path {name}: segment {} starts on phase {:?}, but the element that captures segment {k} is on phase {:?}", k + 1, pair[1].launch.phase, pair[0].capture.phase);
            }
        }
        Ok(())
    }

    /// The side launches of the path, which only a one-segment flip-flop path has.
    pub fn sides(&self) -> &[Side] {
        self.segments.first().map_or(&[], |s| s.side.as_slice())
    }

    /// Every element of a mixed path in order: the first launch, then each capture.
    pub fn elements(&self) -> Vec<&Element> {
        std::iter::once(&self.segments[0].launch).chain(self.segments.iter().map(|s| &s.capture)).collect()
    }

    /// Every cell the path uses, sequencing elements included.
    pub fn cells(&self) -> Vec<String> {
        let mut cells: Vec<String> = Vec::new();
        for segment in &self.segments {
            let sides = segment.side.iter().flat_map(|side| std::iter::once(&side.launch.cell).chain(side.stages.iter().map(|s| &s.cell)));
            let names = std::iter::once(&segment.launch.cell).chain(segment.stages.iter().map(|s| &s.cell)).chain(std::iter::once(&segment.capture.cell)).chain(sides);
            for cell in names {
                if !cells.contains(cell) {
                    cells.push(cell.clone());
                }
            }
        }
        cells
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLOP: &str = r#"
name = "short"
scheme = "flip-flops"
period = 1.0e-9
skew = 2.0e-11
clock_slew = 1.0e-11
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [{ cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
"#;

    const LOOP: &str = r#"
name = "loop"
scheme = "two-phase"
period = 2.0e-9
skew = 0.0
clock_slew = 1.0e-11
nonoverlap = 5.0e-11
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1" }
stages = [{ cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1" }
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1" }
capture = { cell = "sky130_fd_sc_hd__dlxtp_1" }
"#;

    #[test]
    fn descriptions_of_each_scheme_read() {
        let path = PathDesc::parse(FLOP, "test").unwrap();
        assert_eq!(path.scheme, Scheme::FlipFlops);
        assert_eq!(path.cells(), vec!["sky130_fd_sc_hd__dfxtp_1".to_string(), "sky130_fd_sc_hd__inv_1".to_string()]);
        let path = PathDesc::parse(LOOP, "test").unwrap();
        assert_eq!(path.nonoverlap, Some(5e-11));
        assert_eq!(path.segments[0].stages[0].ties["B"], true);
        let pulsed = FLOP.replace("flip-flops", "pulsed").replace("dfxtp_1", "dlxtp_1").replace("skew =", "pulse_width = 1.5e-10\nskew =");
        assert_eq!(PathDesc::parse(&pulsed, "test").unwrap().pulse_width, Some(1.5e-10));
        let given = FLOP.replace("wire = 1.0e-15 }\n", "wire = 1.0e-15, d_slew = 3.0e-11 }\n");
        assert_eq!(PathDesc::parse(FLOP, "test").unwrap().segments[0].launch.d_slew, None);
        assert_eq!(PathDesc::parse(&given, "test").unwrap().segments[0].launch.d_slew, Some(3.0e-11));
    }

    const CHAIN: &str = r#"
name = "chain"
scheme = "flip-flops"
period = 1.0e-9
skew = 2.0e-11
clock_slew = 1.0e-11
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15, d_slew = 3.0e-11 }
stages = [{ cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [{ cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
"#;

    #[test]
    fn a_chain_of_flip_flops_reads_and_a_broken_one_fails() {
        let path = PathDesc::parse(CHAIN, "test").unwrap();
        assert_eq!(path.segments.len(), 2);
        for (text, says) in [
            (CHAIN.replacen("launch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15 }", "launch = { cell = \"sky130_fd_sc_hd__dfrtp_1\", wire = 1.0e-15 }", 1), "segment 1 must start at the flip-flop that captures segment 0"),
            (CHAIN.replacen("launch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15 }", "launch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15, d_slew = 3.0e-11 }", 1), "segment 1 takes its launching D slew from segment 0"),
            (CHAIN.replace("flip-flops", "pulsed").replace("skew =", "pulse_width = 1.5e-10\nskew =").replace(", d_slew = 3.0e-11", ""), "a pulsed path has one segment, not 2"),
            (format!("segments = []\n{}", &FLOP[..FLOP.find("[[segments]]").unwrap()]), "at least one segment"),
        ] {
            let error = format!("{:#}", PathDesc::parse(&text, "test").unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
    }

    #[test]
    fn garbled_and_missing_fields_fail() {
        for (text, says) in [
            (FLOP.replace("period = 1.0e-9", ""), "missing field `period`"),
            (FLOP.replace("period = 1.0e-9", "period = \"fast\""), "invalid type"),
            (FLOP.replace("scheme = \"flip-flops\"", "scheme = \"three-phase\""), "unknown variant"),
            (FLOP.replace("skew = 2.0e-11", "skew = -2.0e-11"), "skew"),
            (FLOP.replace("skew = 2.0e-11", "skew = 2.0e-11\nslack = 1"), "unknown field `slack`"),
            (FLOP.replace("skew = 2.0e-11", "skew = 2.0e-11\nnonoverlap = 5e-11"), "neither nonoverlap nor pulse width"),
            (FLOP.replace("wire = 1.0e-15 }]", "wire = -1.0e-15 }]"), "not a capacitance"),
            (FLOP.replace("capture = { cell = \"sky130_fd_sc_hd__dfxtp_1\" }", "capture = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1e-15 }"), "its wire goes there"),
            (FLOP.replace("pin = \"A\",", "pin = \"A\", ties = { A = true },"), "tied as well"),
            (FLOP.replace("wire = 1.0e-15 }\n", "wire = 1.0e-15, d_slew = 0.0 }\n"), "launching D slew 0"),
            (FLOP.replace("wire = 1.0e-15 }\n", "wire = 1.0e-15, d_slew = \"slow\" }\n"), "invalid type"),
            (FLOP.replace("capture = { cell = \"sky130_fd_sc_hd__dfxtp_1\" }", "capture = { cell = \"sky130_fd_sc_hd__dfxtp_1\", d_slew = 3e-11 }"), "takes no d_slew"),
            (
                FLOP.replace("flip-flops", "pulsed").replace("skew =", "pulse_width = 1.5e-10\nskew =").replace("wire = 1.0e-15 }\n", "wire = 1.0e-15, d_slew = 3e-11 }\n"),
                "a latch launch is not charged",
            ),
            (FLOP.replace("name = \"short\"", "name = \"short path\""), "letters, digits"),
            (LOOP.replace("nonoverlap = 5.0e-11", ""), "states its nonoverlap"),
            (LOOP.replace("nonoverlap = 5.0e-11", "nonoverlap = 1.0e-9"), "leave no phase"),
            (LOOP.replacen("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfxtp_1", 1), "second segment must start"),
            (FLOP.replace("flip-flops", "two-phase"), "two segments"),
            (FLOP.replace("flip-flops", "pulsed"), "pulse width"),
            (String::from("name = "), "path description test"),
        ] {
            let error = format!("{:#}", PathDesc::parse(&text, "test").unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
    }

    const KNEE: &str = r#"
name = "knee"
scheme = "flip-flops"
period = 1.0e-9
skew = 0.0
clock_slew = 1.0e-11
capture_delay = 3.0e-10
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
[[segments.side]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stage = 1
pin = "B"
"#;

    #[test]
    fn a_side_launch_and_a_capture_delay_read() {
        let path = PathDesc::parse(KNEE, "test").unwrap();
        assert_eq!(path.capture_delay, 3.0e-10);
        assert_eq!(path.sides().len(), 1);
        assert_eq!((path.sides()[0].stage, path.sides()[0].pin.as_str()), (1, "B"));
        assert!(path.sides()[0].stages.is_empty());
        assert_eq!(path.cells().len(), 3);
        // a side launch with its own stages, and no capture delay
        let staged = KNEE.replace("stage = 1\n", "stages = [{ cell = \"sky130_fd_sc_hd__inv_4\", pin = \"A\", wire = 0.0 }]\nstage = 1\n").replace("capture_delay = 3.0e-10\n", "");
        let path = PathDesc::parse(&staged, "test").unwrap();
        assert_eq!(path.capture_delay, 0.0);
        assert_eq!(path.sides()[0].stages[0].cell, "sky130_fd_sc_hd__inv_4");
        assert_eq!(path.cells().len(), 4);
        // none on the committed single paths
        assert!(PathDesc::parse(FLOP, "test").unwrap().sides().is_empty());
    }

    #[test]
    fn a_broken_side_launch_or_capture_delay_fails() {
        for (text, says) in [
            (KNEE.replace("stage = 1\n", "stage = 0\n"), "must reach the segment's last stage, 1"),
            (KNEE.replace("stage = 1\n", "stage = 2\n"), "must reach the segment's last stage, 1"),
            (KNEE.replace("pin = \"B\"", "pin = \"A\""), "pin A of stage 1 is already on the path"),
            (KNEE.replace("{ cell = \"sky130_fd_sc_hd__nand2_1\", pin = \"A\",", "{ cell = \"sky130_fd_sc_hd__nand2_1\", pin = \"A\", ties = { B = true },"), "pin B of stage 1 is tied"),
            (format!("{KNEE}[[segments.side]]\nlaunch = {{ cell = \"sky130_fd_sc_hd__dfxtp_1\" }}\nstage = 1\npin = \"B\"\n"), "pin B of stage 1 is already on the path"),
            (KNEE.replace("flip-flops", "pulsed").replace("skew =", "pulse_width = 1.5e-10\nskew =").replace("capture_delay = 3.0e-10\n", ""), "flip-flop path of one segment only"),
            (KNEE.replace("capture_delay = 3.0e-10", "capture_delay = -1.0e-12"), "capture delay -0.000000000001 is not a time"),
            (KNEE.replace("capture_delay = 3.0e-10", "capture_delay = \"late\""), "invalid type"),
            (KNEE.replace("stage = 1\n", ""), "missing field `stage`"),
            (KNEE.replace("pin = \"B\"\n", ""), "missing field `pin`"),
            (KNEE.replace("stage = 1\n", "stage = 1\nties = {}\n"), "unknown field `ties`"),
            (KNEE.replace("stage = 1\n", "stage = 1\nstages = [{ cell = \"sky130_fd_sc_hd__inv_1\", pin = \"A\", wire = -1.0e-15 }]\n"), "side 0, stage 0: wire"),
            (KNEE.replace("launch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15 }\nstage", "launch = { cell = \"sky130_fd_sc_hd__dfxtp_1\", wire = 1.0e-15, d_slew = 0.0 }\nstage"), "side 0: launching D slew 0"),
            (FLOP.replace("period = 1.0e-9", "period = 1.0e-9\ncapture_delay = 1.0e-10").replace("flip-flops", "pulsed").replace("skew =", "pulse_width = 1.5e-10\nskew ="), "capture delay is taken on a flip-flop path of one segment only"),
            (CHAIN.replace("period = 1.0e-9", "period = 1.0e-9\ncapture_delay = 1.0e-10"), "capture delay is taken on a flip-flop path of one segment only"),
        ] {
            let error = format!("{:#}", PathDesc::parse(&text, "test").unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
        // a side launch on a segment with no stages
        let bare = KNEE.replace("stages = [\n    { cell = \"sky130_fd_sc_hd__inv_1\", pin = \"A\", wire = 1.0e-15 },\n    { cell = \"sky130_fd_sc_hd__nand2_1\", pin = \"A\", wire = 1.0e-15 },\n]\n", "");
        let error = format!("{:#}", PathDesc::parse(&bare, "test").unwrap_err());
        assert!(error.contains("the segment has none"), "{error}");
        // a side launch on a chain
        let chained = format!("{CHAIN}[[segments.side]]\nlaunch = {{ cell = \"sky130_fd_sc_hd__dfxtp_1\" }}\nstage = 0\npin = \"B\"\n");
        let error = format!("{:#}", PathDesc::parse(&chained, "test").unwrap_err());
        assert!(error.contains("side launch is taken on a flip-flop path of one segment only"), "{error}");
    }

    const MIXED: &str = r#"
name = "mixed"
scheme = "mixed"
period = 2.0e-9
skew = 0.0
clock_slew = 1.0e-11
nonoverlap = 1.0e-10
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15, phase = 1 }
stages = [{ cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 }]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1", phase = 2 }
[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1", wire = 1.0e-15, phase = 2 }
capture = { cell = "sky130_fd_sc_hd__dfxtp_1", phase = 1 }
"#;

    #[test]
    fn a_mixed_path_reads_and_a_broken_one_fails() {
        let path = PathDesc::parse(MIXED, "test").unwrap();
        let phases: Vec<Option<u8>> = path.elements().iter().map(|e| e.phase).collect();
        assert_eq!(phases, [Some(1), Some(2), Some(1)]);
        for (text, says) in [
            (MIXED.replacen(", phase = 2 }", " }", 1), "capturing element states no phase"),
            (MIXED.replacen(", phase = 1 }", " }", 1), "launching element states no phase"),
            (MIXED.replacen("phase = 2 }", "phase = 3 }", 1), "phase is 3"),
            (MIXED.replacen("phase = 2 }", "phase = \"two\" }", 1), "invalid type"),
            (MIXED.replacen("phase = 2 }", "phase = -1 }", 1), "invalid value"),
            (MIXED.replacen("wire = 1.0e-15, phase = 2 }", "wire = 1.0e-15, phase = 1 }", 1), "segment 1 starts on phase Some(1)"),
            (MIXED.replacen("launch = { cell = \"sky130_fd_sc_hd__dlxtp_1\"", "launch = { cell = \"sky130_fd_sc_hd__dfxtp_1\"", 1), "segment 1 must start at the element that captures segment 0"),
            (MIXED.replace("nonoverlap = 1.0e-10", ""), "states the nonoverlap"),
            (MIXED.replace("nonoverlap = 1.0e-10", "nonoverlap = 1.0e-10\npulse_width = 1.0e-10"), "states the nonoverlap"),
            (MIXED.replace("nonoverlap = 1.0e-10", "nonoverlap = 1.0e-9"), "leave no phase"),
            (format!("{}segments = []\n", &MIXED[..MIXED.find("[[segments]]").unwrap()]), "at least one segment"),
            (MIXED.replacen("wire = 1.0e-15, phase = 2 }", "wire = 1.0e-15, phase = 2, d_slew = 3e-11 }", 1), "takes no d_slew"),
            (FLOP.replacen("wire = 1.0e-15 }\n", "wire = 1.0e-15, phase = 1 }\n", 1), "only the elements of a mixed path state a phase"),
        ] {
            let error = format!("{:#}", PathDesc::parse(&text, "test").unwrap_err());
            assert!(error.contains(says), "{says:?} not in {error}");
        }
    }


    #[test]
    fn the_committed_cases_read() {
        let mut count = 0;
        for entry in std::fs::read_dir("tests/cases/paths").unwrap() {
            PathDesc::load(&entry.unwrap().path()).unwrap();
            count += 1;
        }
        assert_eq!(count, 8);
    }

    #[test]
    fn a_missing_file_fails() {
        let error = format!("{:#}", PathDesc::load(Path::new("tests/cases/paths/nokit_missing.toml")).unwrap_err());
        assert!(error.contains("cannot read"), "{error}");
    }
}
