//! Plain data that the stages pass to each other. Every time is in seconds, every
//! capacitance in farads and every voltage in volts; only the Liberty writer converts to
//! the library's units.

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Conditions read from the kit's Liberty header, never assumed.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Conditions {
    pub library: String,
    pub source: String,
    pub units: Units,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub operating_conditions: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub driver_waveform: DriverWaveform,
    /// seconds
    pub default_max_transition: f64,
}

/// Units as the header spells them, with the scale of each to SI.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Units {
    pub time_unit: String,
    pub time_s: f64,
    pub voltage_unit: String,
    pub voltage_v: f64,
    pub current_unit: String,
    pub current_a: f64,
    pub leakage_power_unit: String,
    pub leakage_power_w: f64,
    pub pulling_resistance_unit: String,
    pub pulling_resistance_ohm: f64,
    /// the two arguments of capacitive_load_unit, e.g. (1.0, "pf")
    pub capacitive_load_unit: (f64, String),
    pub capacitance_f: f64,
}

/// The header's normalized_driver_waveform: for each slew, the time at each share of swing.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    /// seconds
    pub slews: Vec<f64>,
    /// shares of the swing, 0 to 1
    pub voltages: Vec<f64>,
    /// seconds, one row a slew
    pub times: Vec<Vec<f64>>,
}

/// The index ranges of one cell's tables in the kit's Liberty (no values are read).
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct KitRanges {
    /// seconds
    pub max_slew: f64,
    /// farads; the largest index_2 of the cell's delay tables, 0 where it has none
    pub max_load: f64,
    /// seconds, the constraint tables' index_1 and index_2 where the cell has them
    pub constraint_slews: Vec<f64>,
}

/// One timing group of the kit's Liberty, by structure only.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcShape {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub tables: Vec<String>,
}

/// A two-dimensional lookup table. Index and values are in SI units.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Table {
    /// Liberty group name: cell_rise, rise_transition, rise_constraint ...
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i], index_2[j]
    pub values: Vec<Vec<f64>>,
}

/// A measured point used to test a table after its grid was final.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct TestPoint {
    pub table: String,
    pub x: f64,
    pub y: f64,
    pub predicted: f64,
    pub measured: f64,
}

/// One characterised timing arc.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ArcModel {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub tables: Vec<Table>,
    /// side state the tables were taken from, by pin
    pub side_state: BTreeMap<String, bool>,
    pub test_points: Vec<TestPoint>,
    /// the contamination delay this arc gives (tccq or tcdq): the lesser of cell_rise and
    /// cell_fall, each interpolated on its own, because a table of minima cuts corners in
    /// a grid cell where the two edges cross
    #[serde(default)]
    pub contamination: Option<String>,
}

/// Setup and hold of one D edge at one slew pair, with what the searches found.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ConstraintPoint {
    /// "rise" or "fall", the D edge
    pub edge: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    /// clock-to-Q with D far from the edge on both sides
    pub tcq0: f64,
    /// capture boundary, the least D-to-clock time that still captures
    pub tm: f64,
    pub setup: f64,
    /// the pushout at setup: tcq there less tcq0
    pub pushout: f64,
    pub hold: f64,
    /// the small-signal fit's setup, tm + tau, and tau
    pub fit_setup: f64,
    pub fit_tau: f64,
    /// the fit's a, its clock-to-Q at s = tm + 1 ps; none for the latch rule, and none in
    /// models written before it was kept
    #[serde(default)]
    pub fit_a: Option<f64>,
    pub transients: usize,
    /// "flop" (least D-to-Q setup, pushout fit) or "latch" (plateau tpdq; tcq0 holds
    /// tpdq, and tm and the fit repeat the setup)
    #[serde(default)]
    pub rule: String,
}

/// A part of a cell left out of the written library, with the reason and the error seen.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Exclusion {
    pub what: String,
    pub reason: String,
    /// the key of its row in signoff/pending
    #[serde(default)]
    pub key: String,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// Everything measured for one cell.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellModel {
    pub name: String,
    /// square micrometres, from the LEF
    pub area: f64,
    pub capacitances: Vec<PinCapacitance>,
    pub arcs: Vec<ArcModel>,
    pub constraints: Vec<ConstraintPoint>,
    pub excluded: Vec<Exclusion>,
    /// traced setup-hold contours
    #[serde(default)]
    pub contours: Vec<Contour>,
    /// the resolution time constant of a flip-flop, each D edge at the first slew pair
    #[serde(default)]
    pub resolution: Vec<Resolution>,
}

/// The resolution time constant of one D edge at one slew pair, or why it was not measured.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Resolution {
    /// "rise" or "fall", the D edge
    pub edge: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub measured: Result<ResolutionFit, String>,
}

/// The law tcq = a - tau ln((s - tm)/1 ps) fitted to runs just past the capture boundary.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct ResolutionFit {
    /// the passing end of the boundary search, and the width of its final bracket
    pub tm: f64,
    pub tm_width: f64,
    pub tau: f64,
    /// the law's clock-to-Q at s = tm + 1 ps
    pub a: f64,
    /// (s - tm, clock-to-Q) of every run the fit took
    pub points: Vec<(f64, f64)>,
    /// the largest distance of a run from the fitted law, either way
    pub worst_residual: f64,
    /// clock-to-Q with D far from the edge, from the setup search at the same pair
    pub tcq0: f64,
    pub transients: usize,
}

/// A setup-hold contour of one constraint arc at one slew pair: the pairs (setup, hold) at
/// which clock-to-Q is tcq0 plus the criterion. Points run from the setup end (hold far
/// away) to the hold end (setup far away), so setup rises and hold falls along the list.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Contour {
    pub cell: String,
    /// the clock pin (CLK, or GATE for the latch)
    pub related_pin: String,
    /// the data pin (D)
    pub pin: String,
    /// the search edge: D's edge before the clock, "rise" or "fall"
    pub edge: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub tcq0: f64,
    /// the contour's criterion, its clock-to-Q less tcq0: for a flip-flop the larger of the
    /// pushout found at setup and 2.5 % of tcq0 (at least 1 ps)
    pub criterion: f64,
    /// visited points, (setup, hold), seconds
    pub points: Vec<(f64, f64)>,
}
