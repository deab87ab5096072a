//! Cell descriptions (cells/*.toml): function, pins and every arc, written in Liberty's own
//! names. The characteriser runs what an arc lists and nothing else.

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CellDesc {
    pub name: String,
    /// combinational, flip_flop, latch or clock_gate
    pub kind: String,
    /// subcircuit port order is read from the netlist; these are the logic pins
    pub pins: Vec<PinDesc>,
    #[serde(default)]
    pub ff: Option<StateDesc>,
    #[serde(default)]
    pub latch: Option<LatchDesc>,
    pub arcs: Vec<ArcDesc>,
    /// arcs the kit has that we do not characterise yet, with the reason
    #[serde(default)]
    pub not_characterised: Vec<NotCharacterised>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PinDesc {
    pub name: String,
    /// input or output
    pub direction: String,
    #[serde(default)]
    pub function: Option<String>,
    #[serde(default)]
    pub clock: bool,
}

/// The ff group: internal state names, clock and next state.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct StateDesc {
    pub state: [String; 2],
    pub clocked_on: String,
    pub next_state: String,
}

/// The latch group: internal state names, enable and data.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LatchDesc {
    pub state: [String; 2],
    pub enable: String,
    pub data_in: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArcDesc {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    #[serde(default)]
    pub timing_sense: Option<String>,
    /// Liberty table groups this arc has
    pub tables: Vec<String>,
    /// allowed states of the other inputs; the delay tables take the slowest
    #[serde(default)]
    pub side_states: Vec<BTreeMap<String, bool>>,
    /// constraints: the outcome that passes (captured or kept)
    #[serde(default)]
    pub pass: Option<String>,
    /// constraint tables that pass on another outcome than `pass`, by table name
    #[serde(default)]
    pub pass_by_table: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct NotCharacterised {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub reason: String,
}

impl CellDesc {
    pub fn load(path: &Path) -> Result<CellDesc> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        let desc: CellDesc = toml::from_str(&text).map_err(|e| anyhow::anyhow!("{}: {e}", path.display()))?;
        desc.check().with_context(|| path.display().to_string())?;
        Ok(desc)
    }

    /// Every arc names pins the cell has, side states hold other inputs, constraints state
    /// their pass test, and a latch and only a latch has a latch group.
    pub fn check(&self) -> Result<()> {
        match (self.kind == "latch", &self.latch, &self.ff) {
            (true, None, _) => bail!("{}: a latch needs a latch group", self.name),
            (true, Some(_), Some(_)) => bail!("{}: a latch has no ff group", self.name),
            (false, Some(_), _) => bail!("{}: a {} cell has no latch group", self.name, self.kind),
            _ => {}
        }
        for arc in &self.arcs {
            for pin in [&arc.related_pin, &arc.pin] {
                if !self.pins.iter().any(|p| &p.name == pin) {
                    bail!("{}: arc names pin {pin}, which the cell does not have", self.name);
                }
            }
            for pin in arc.side_states.iter().flat_map(|state| state.keys()) {
                if pin == &arc.related_pin || self.pin(pin).is_none_or(|p| p.direction != "input") {
                    bail!("{}: side state of arc {} to {} holds {pin}, which is not another input", self.name, arc.related_pin, arc.pin);
                }
            }
            let constraint = arc.timing_type.starts_with("setup") || arc.timing_type.starts_with("hold")
                || arc.timing_type.starts_with("recovery") || arc.timing_type.starts_with("removal");
            match (&arc.pass, constraint) {
                (None, true) => bail!("{}: {} arc {} to {} has no pass test", self.name, arc.timing_type, arc.related_pin, arc.pin),
                (Some(p), true) if p != "captured" && p != "kept" => bail!("{}: pass test {p} is neither captured nor kept", self.name),
                (Some(_), false) => bail!("{}: {} arc has a pass test", self.name, arc.timing_type),
                _ => {}
            }
            if arc.timing_type == "min_pulse_width" {
                let clock = self.pin(&arc.related_pin).is_some_and(|p| p.clock);
                if arc.pin != arc.related_pin || !clock {
                    bail!("{}: a min_pulse_width arc runs from a clock pin to itself, not {} to {}", self.name, arc.related_pin, arc.pin);
                }
                if arc.tables.is_empty() || arc.tables.iter().any(|t| t != "rise_constraint" && t != "fall_constraint") {
                    bail!("{}: a min_pulse_width arc has rise_constraint and fall_constraint tables only", self.name);
                }
            }
            for (table, pass) in &arc.pass_by_table {
                if !constraint || !arc.tables.contains(table) || (pass != "captured" && pass != "kept") {
                    bail!("{}: {} arc {} to {} cannot pass {table} on {pass}", self.name, arc.timing_type, arc.related_pin, arc.pin);
                }
            }
        }
        Ok(())
    }

    pub fn pin(&self, name: &str) -> Option<&PinDesc> {
        self.pins.iter().find(|p| p.name == name)
    }
}

impl ArcDesc {
    pub fn is_pulse_width(&self) -> bool {
        self.timing_type == "min_pulse_width"
    }

    /// The outcome that passes a constraint table of this arc.
    pub fn pass_for(&self, table: &str) -> Option<&str> {
        self.pass_by_table.get(table).or(self.pass.as_ref()).map(String::as_str)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_table_may_pass_on_its_own_outcome() {
        let text = r#"
            name = "cell_g"
            kind = "clock_gate"
            pins = [
                { name = "CLK", direction = "input", clock = true },
                { name = "GATE", direction = "input" },
                { name = "GCLK", direction = "output" },
            ]
            [[arcs]]
            related_pin = "CLK"
            pin = "GATE"
            timing_type = "setup_rising"
            tables = ["rise_constraint", "fall_constraint"]
            pass = "captured"
            pass_by_table = { fall_constraint = "kept" }
        "#;
        let desc: CellDesc = toml::from_str(text).unwrap();
        desc.check().unwrap();
        assert_eq!(desc.arcs[0].pass_for("rise_constraint"), Some("captured"));
        assert_eq!(desc.arcs[0].pass_for("fall_constraint"), Some("kept"));
        for bad in ["{ fall_constraint = \"glitched\" }", "{ cell_rise = \"kept\" }"] {
            let desc: CellDesc = toml::from_str(&text.replace("{ fall_constraint = \"kept\" }", bad)).unwrap();
            assert!(desc.check().is_err(), "{bad}");
        }
    }

    #[test]
    fn a_pulse_width_runs_from_a_clock_to_itself() {
        let text = r#"
            name = "cell_f"
            kind = "flip_flop"
            ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
            pins = [
                { name = "CLK", direction = "input", clock = true },
                { name = "D", direction = "input" },
                { name = "Q", direction = "output", function = "IQ" },
            ]
            [[arcs]]
            related_pin = "CLK"
            pin = "CLK"
            timing_type = "min_pulse_width"
            tables = ["rise_constraint", "fall_constraint"]
        "#;
        let desc: CellDesc = toml::from_str(text).unwrap();
        desc.check().unwrap();
        assert!(desc.arcs[0].is_pulse_width());
        for (from, to, says) in [
            ("pin = \"CLK\"", "pin = \"D\"", "from a clock pin to itself"),
            ("related_pin = \"CLK\"\n            pin = \"CLK\"", "related_pin = \"D\"\n            pin = \"D\"", "from a clock pin to itself"),
            ("[\"rise_constraint\", \"fall_constraint\"]", "[\"cell_rise\"]", "rise_constraint and fall_constraint tables only"),
            ("[\"rise_constraint\", \"fall_constraint\"]", "[]", "rise_constraint and fall_constraint tables only"),
            ("timing_type = \"min_pulse_width\"", "timing_type = \"min_pulse_width\"\n            pass = \"captured\"", "has a pass test"),
        ] {
            let desc: CellDesc = toml::from_str(&text.replacen(from, to, 1)).unwrap();
            let error = format!("{:#}", desc.check().unwrap_err());
            assert!(error.contains(says), "{to}: {error}");
        }
    }

    const LATCH: &str = r#"
        name = "cell_l"
        kind = "latch"
        latch = { state = ["IQ", "IQ_N"], enable = "GATE", data_in = "D" }
        pins = [
            { name = "D", direction = "input" },
            { name = "GATE", direction = "input", clock = true },
            { name = "Q", direction = "output", function = "IQ" },
        ]
        [[arcs]]
        related_pin = "D"
        pin = "Q"
        timing_type = "combinational"
        timing_sense = "positive_unate"
        tables = ["cell_rise"]
        side_states = [{ GATE = true }]
    "#;

    fn latch() -> CellDesc {
        toml::from_str(LATCH).unwrap()
    }

    #[test]
    fn a_latch_is_sound() {
        let desc = latch();
        desc.check().unwrap();
        assert_eq!(desc.latch.as_ref().unwrap().enable, "GATE");
    }

    #[test]
    fn latch_group_goes_with_a_latch() {
        let mut bare = latch();
        bare.latch = None;
        assert!(bare.check().unwrap_err().to_string().contains("needs a latch group"));
        let mut flop = latch();
        flop.kind = "flip_flop".into();
        assert!(flop.check().unwrap_err().to_string().contains("has no latch group"));
    }

    #[test]
    fn side_states_hold_other_inputs() {
        for pin in ["Q", "D", "EN"] {
            let mut desc = latch();
            desc.arcs[0].side_states = vec![BTreeMap::from([(pin.to_string(), true)])];
            let message = desc.check().unwrap_err().to_string();
            assert!(message.contains(&format!("holds {pin}")), "{message}");
        }
    }
}
