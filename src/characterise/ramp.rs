//! Input edges from the header's driver waveform and slew thresholds.

use crate::model::Conditions;
use anyhow::{bail, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    /// The edge a model names, "rise" or "fall".
    pub fn from_name(name: &str) -> Result<Edge> {
        match name {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            other => bail!("D edge {other:?} is neither rise nor fall"),
        }
    }
}

/// Full-swing time of the input ramp for a table slew. A table slew counts between the slew
/// thresholds, so with 20 % and 80 % and derate 1.0 a 100 ps slew is a 166.7 ps ramp.
pub fn full_swing(conditions: &Conditions, slew: f64, edge: Edge) -> Result<f64> {
    let (lower, upper) = match edge {
        Edge::Rise => (conditions.slew_lower_threshold_pct_rise, conditions.slew_upper_threshold_pct_rise),
        Edge::Fall => (conditions.slew_lower_threshold_pct_fall, conditions.slew_upper_threshold_pct_fall),
    };
    if !(upper > lower) || !(slew > 0.0) {
        bail!("slew {slew} with thresholds {lower} % and {upper} % gives no ramp");
    }
    straight_ramp(conditions)?;
    Ok(slew * conditions.slew_derate_from_library / ((upper - lower) / 100.0))
}

/// The decks draw two-point ramps, so a driver waveform with another shape is refused.
pub fn straight_ramp(conditions: &Conditions) -> Result<()> {
    let wave = &conditions.driver_waveform;
    for (row, times) in wave.times.iter().enumerate() {
        let start = times.first().copied().unwrap_or(0.0);
        let end = times.last().copied().unwrap_or(0.0);
        let rated = wave.slews[row] * conditions.slew_derate_from_library
            / ((conditions.slew_upper_threshold_pct_rise - conditions.slew_lower_threshold_pct_rise) / 100.0);
        if ((end - start) - rated).abs() > 1e-3 * rated {
            bail!("driver waveform {} takes {} for slew {}, where the thresholds and derate give {rated}", wave.name, end - start, wave.slews[row]);
        }
        for (voltage, time) in wave.voltages.iter().zip(times) {
            let expected = start + voltage * (end - start);
            if (time - expected).abs() > 1e-3 * (end - start).abs().max(1e-15) {
                bail!("driver waveform {} is not a straight ramp at slew {} (row {row})", wave.name, wave.slews[row]);
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_edge_is_read_by_its_own_name_only() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert_eq!(Edge::from_name(edge.name()).unwrap(), edge);
        }
        for bad in ["", "Rise", "up", "rise "] {
            assert!(Edge::from_name(bad).is_err(), "{bad:?}");
        }
    }
}
