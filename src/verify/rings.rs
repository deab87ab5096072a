//! Ring periods against a transistor-level run of each whole ring on the kit's plain
//! netlists. The ring starts from a stated level on every net, runs until several periods
//! have passed, and the period is the mean of the later periods of net 0, which must agree
//! with one another and swing rail to rail. The delays and slews of every stage in one
//! settled period are measured as well and printed beside the predicted ones.

use crate::characterise::{self, Setting};
use crate::job::Job;
use crate::model::Conditions;
use crate::netlist::supply_node;
use crate::ring::{self, Edges, Predicted, Prediction, Ring};
use crate::spice::{self, num, Deck, Record, Runner};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

/// The prediction must be within 10 % of the direct period.
pub const BOUND: f64 = 0.10;
/// Rising crossings of net 0 left for the start to settle, and periods measured after them.
pub const SKIP: usize = 4;
pub const CYCLES: usize = 8;
pub const CROSSINGS: usize = SKIP + CYCLES + 1;
/// The measured periods must agree within this share of their mean.
pub const SPREAD: f64 = 0.005;
/// The run lasts this many predicted periods for each crossing wanted, so a ring half as
/// slow again as predicted still gives every crossing.
const WINDOW: f64 = 1.5;

pub fn within_bound(predicted: f64, measured: f64) -> bool {
    (predicted - measured).abs() <= BOUND * measured.abs()
}

/// What net 0 did: the period and what it was judged on.
#[derive(Debug, Clone, PartialEq)]
pub struct Period {
    pub period: f64,
    /// every period after the settling ones
    pub periods: Vec<f64>,
    /// the least and greatest voltage of net 0 at the end of the run
    pub low: f64,
    pub high: f64,
}

/// Crossings of a node through mid-rail, its swing over the end of the run, and an outcome:
/// 1 when every crossing came, 2 when the node stopped at a rail, 3 when it stopped between.
pub fn period_measures(node: &str, vdd: f64, tail: f64, stop: f64) -> String {
    let mut out = String::new();
    for k in 1..=CROSSINGS {
        let _ = writeln!(out, "let c{k} = -1\nmeas tran c{k} when v({node})={} rise={k}", num(vdd / 2.0));
    }
    let _ = writeln!(out, "meas tran vlo min v({node}) from={} to={}", num(tail), num(stop));
    let _ = writeln!(out, "meas tran vhi max v({node}) from={} to={}", num(tail), num(stop));
    let _ = writeln!(out, "let vend = v({node})[length(v({node})) - 1]");
    let _ = writeln!(out, "let out = 1\nif c{CROSSINGS} lt 0\n  let out = 2");
    let _ = writeln!(out, "  if (vend gt {}) and (vend lt {})\n    let out = 3\n  end\nend", num(0.1 * vdd), num(0.9 * vdd));
    let crossings: Vec<String> = (1..=CROSSINGS).map(|k| format!("c{k}=$&c{k}")).collect();
    let _ = writeln!(out, "echo \"eptick ring out=$&out {} vlo=$&vlo vhi=$&vhi\"", crossings.join(" "));
    out
}

pub fn read_period(records: &[Record], vdd: f64) -> Result<Period> {
    let found: Vec<&Record> = records.iter().filter(|r| r.kind == "ring").collect();
    let [record] = found.as_slice() else {
        bail!("the deck echoed {} period lines where one was expected", found.len());
    };
    let crossings = (1..=CROSSINGS).map(|k| record.value(&format!("c{k}"))).collect::<Result<Vec<f64>>>()?;
    let count = crossings.iter().take_while(|&&t| t > 0.0).count();
    if count < CROSSINGS {
        bail!(
            "net 0 rose through mid-rail {count} times where {CROSSINGS} were wanted (outcome {}): the ring stopped, or runs more than {WINDOW} times slower than predicted",
            record.outcome()?.name()
        );
    }
    if let Some(k) = crossings.windows(2).position(|w| !(w[1] > w[0])) {
        bail!("crossing {} of net 0 comes no later than crossing {}", k + 2, k + 1);
    }
    let (low, high) = (record.value("vlo")?, record.value("vhi")?);
    if !(low <= 0.1 * vdd && high >= 0.9 * vdd) {
        bail!("at the end of the run net 0 swings only from {low:.3} V to {high:.3} V, not past 10 % and 90 % of {vdd} V");
    }
    let periods: Vec<f64> = crossings[SKIP..].windows(2).map(|w| w[1] - w[0]).collect();
    let period = (crossings[CROSSINGS - 1] - crossings[SKIP]) / CYCLES as f64;
    let least = periods.iter().copied().fold(f64::INFINITY, f64::min);
    let most = periods.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if most - least > SPREAD * period {
        bail!(
            "the period has not settled: after {SKIP} periods it still ranges from {:.3} ps to {:.3} ps, more than {:.1} % of {:.3} ps",
            least * 1e12,
            most * 1e12,
            SPREAD * 100.0,
            period * 1e12
        );
    }
    Ok(Period { period, periods, low, high })
}

fn pct(conditions: &Conditions, rise: bool, which: &str) -> f64 {
    let c = conditions;
    match (which, rise) {
        ("input", true) => c.input_threshold_pct_rise,
        ("input", false) => c.input_threshold_pct_fall,
        ("output", true) => c.output_threshold_pct_rise,
        ("output", false) => c.output_threshold_pct_fall,
        ("lower", true) => c.slew_lower_threshold_pct_rise,
        ("lower", false) => c.slew_lower_threshold_pct_fall,
        ("upper", true) => c.slew_upper_threshold_pct_rise,
        _ => c.slew_upper_threshold_pct_fall,
    }
}

fn direction(rise: bool) -> &'static str {
    if rise {
        "rise"
    } else {
        "fall"
    }
}

/// Each stage's response to either input edge, the first of each after the first measured
/// crossing. An input edge starts when it has moved 10 % of vdd, before its output can move.
fn stage_measures(prediction: &Prediction, conditions: &Conditions) -> String {
    let vdd = conditions.nom_voltage;
    let count = prediction.stages.len();
    let mut out = String::new();
    for (k, stage) in prediction.stages.iter().enumerate() {
        let (a, b) = (format!("n{k}"), format!("n{}", (k + 1) % count));
        for input_rises in [true, false] {
            let output_rises = input_rises != stage.inverting;
            let tag = format!("{k}{}", &direction(input_rises)[..1]);
            let start = if input_rises { 0.1 * vdd } else { 0.9 * vdd };
            let (input, output) = (direction(input_rises), direction(output_rises));
            let level = |which: &str, rise: bool| num(pct(conditions, rise, which) / 100.0 * vdd);
            let _ = writeln!(out, "let s{tag} = -1\nmeas tran s{tag} when v({a})={} {input}=1 from=$&c{}", num(start), SKIP + 1);
            let _ = writeln!(out, "let i{tag} = -1\nmeas tran i{tag} when v({a})={} {input}=1 from=$&s{tag}", level("input", input_rises));
            for (name, which) in [("o", "output"), ("l", "lower"), ("h", "upper")] {
                let _ = writeln!(out, "let {name}{tag} = -1\nmeas tran {name}{tag} when v({b})={} {output}=1 from=$&s{tag}", level(which, output_rises));
            }
            // no field is named out, which would mark the line as a transient of its own
            let _ = writeln!(out, "echo \"eptick stage k={k} edge={input} start=$&s{tag} input=$&i{tag} output=$&o{tag} lo=$&l{tag} hi=$&h{tag}\"");
        }
    }
    out
}

/// One stage as the direct run measured it, by its output's edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DirectStage {
    pub delay: Edges,
    pub slew_out: Edges,
}

fn read_stages(records: &[Record], prediction: &Prediction, derate: f64) -> Result<Vec<DirectStage>> {
    let mut out = Vec::new();
    for (k, stage) in prediction.stages.iter().enumerate() {
        let mut direct = DirectStage { delay: Edges::default(), slew_out: Edges::default() };
        for input_rises in [true, false] {
            let input = direction(input_rises);
            let record = records
                .iter()
                .find(|r| r.kind == "stage" && r.fields.get("k") == Some(&k.to_string()) && r.fields.get("edge").map(String::as_str) == Some(input))
                .ok_or_else(|| anyhow!("no measurement of stage {k} with its input {input}"))?;
            let (t_in, t_out, lo, hi) = (record.value("input")?, record.value("output")?, record.value("lo")?, record.value("hi")?);
            if [record.value("start")?, t_in, t_out, lo, hi].iter().any(|&t| t <= 0.0) {
                bail!("stage {k}: a crossing after its input {input} is missing");
            }
            let (delay, slew) = (t_out - t_in, (hi - lo).abs() / derate);
            if input_rises != stage.inverting {
                (direct.delay.rise, direct.slew_out.rise) = (delay, slew);
            } else {
                (direct.delay.fall, direct.slew_out.fall) = (delay, slew);
            }
        }
        out.push(direct);
    }
    Ok(out)
}

/// The whole ring on the kit's own netlists.
pub fn deck(setting: &Setting, spice: &Path, ring: &Ring, prediction: &Prediction) -> Result<Deck> {
    let c = &setting.conditions;
    let vdd = c.nom_voltage;
    let count = ring.stages.len();
    let mut subckts = String::new();
    let mut read = BTreeMap::new();
    for name in ring.cells() {
        let subckt = crate::netlist::read(spice, &name)?;
        subckts.push_str(&subckt.text);
        read.insert(name, subckt);
    }

    let mut stages = String::new();
    let mut wires = String::new();
    let mut levels = vec![false; count];
    for (k, (stage, predicted)) in ring.stages.iter().zip(&prediction.stages).enumerate() {
        let next = (k + 1) % count;
        let line = read[&stage.cell].instance(&format!("x{k}"), |port| {
            if let Some(node) = supply_node(port) {
                return Some(node);
            }
            if port == stage.pin {
                return Some(format!("n{k}"));
            }
            if port == predicted.output {
                return Some(format!("n{next}"));
            }
            stage.ties.get(port).map(|&high| if high { "vpwr".to_string() } else { "0".to_string() })
        })?;
        stages.push_str(&line);
        stages.push('\n');
        if stage.wire > 0.0 {
            let _ = writeln!(wires, "cw{k} n{next} 0 {}", num(stage.wire));
        }
        if next != 0 {
            levels[next] = levels[k] != predicted.inverting;
        }
    }
    let initial: Vec<String> = levels.iter().enumerate().map(|(k, &high)| format!("v(n{k})={}", num(if high { vdd } else { 0.0 }))).collect();

    let period = prediction.period;
    let stop = WINDOW * period * (CROSSINGS + 1) as f64;
    let mut measures = period_measures("n0", vdd, stop - 2.0 * period, stop);
    measures.push_str(&format!("if out eq 1\n{}end\n", stage_measures(prediction, c)));

    let mut params = BTreeMap::new();
    params.insert("title".to_string(), format!("ring {}, {count} stages, direct run", ring.name));
    params.insert("models".into(), setting.models.display().to_string());
    params.insert("section".into(), setting.section.clone());
    params.insert("subckts".into(), subckts);
    params.insert("temp".into(), num(c.nom_temperature));
    params.insert("vdd".into(), num(vdd));
    params.insert("stages".into(), stages);
    params.insert("wires".into(), wires);
    params.insert("initial".into(), initial.join(" "));
    params.insert("t_step".into(), num((period / 1000.0).clamp(0.2e-12, 2e-12)));
    params.insert("t_stop".into(), num(stop));
    params.insert("measures".into(), measures);
    let text = spice::guard_tran(&spice::render(spice::template("ring")?, &params)?)?;
    Ok(Deck { name: format!("ring {}", ring.name), text })
}

/// One ring's outcome: the direct run's figures, or why there are none.
pub struct Checked {
    pub predicted: Predicted,
    pub direct: Result<(Period, Vec<DirectStage>)>,
}

impl Checked {
    pub fn passed(&self) -> bool {
        match (&self.predicted.ours, &self.direct) {
            (Ok(ours), Ok((direct, _))) => within_bound(ours.period, direct.period),
            _ => false,
        }
    }
}

pub fn run(job: &Job, runner: &Runner, build: &Path, paths: &[String]) -> Result<Vec<Checked>> {
    let (_, predicted) = ring::command(job, build, paths)?;
    let kit = characterise::kit_paths(job)?;
    let setting = characterise::setting(job, &kit)?;

    // rings our tables cannot predict get no deck, and fail
    let mut decks = Vec::new();
    for p in &predicted {
        if let Ok(ours) = &p.ours {
            decks.push(deck(&setting, &kit.spice, &p.ring, ours)?);
        }
    }
    let mut outputs = runner.run(&decks).into_iter();
    let vdd = setting.conditions.nom_voltage;
    let derate = setting.conditions.slew_derate_from_library;
    let mut checked = Vec::new();
    for p in predicted {
        let direct = match &p.ours {
            Ok(ours) => outputs.next().expect("one output a deck").and_then(|output| {
                let period = read_period(&output.records, vdd)?;
                Ok((period, read_stages(&output.records, ours, derate)?))
            }),
            Err(_) => Err(anyhow!("no direct run, because our tables give no period")),
        };
        let direct = direct.with_context(|| format!("ring {}", p.ring.name));
        checked.push(Checked { predicted: p, direct });
    }
    Ok(checked)
}

fn error_pct(predicted: f64, measured: f64) -> String {
    format!("{:+.2} %", (predicted - measured) / measured * 100.0)
}

pub fn report(checked: &[Checked], summary: &str) -> String {
    let mut out = String::from("# Ring periods against direct runs\n\n");
    let missed = checked.iter().filter(|c| !c.passed()).count();
    let _ = writeln!(
        out,
        "{} rings compared, {missed} beyond the {:.0} % bound or without a figure. {summary}.\n",
        checked.len(),
        BOUND * 100.0
    );
    let _ = writeln!(
        out,
        "| ring | stages | ours ps | shipped ps | direct ps | ours less direct | shipped less direct | result |\n|---|---|---|---|---|---|---|---|"
    );
    for c in checked {
        let p = &c.predicted;
        let ours = p.ours.as_ref().map_or("failed".into(), |o| format!("{:.2}", o.period * 1e12));
        let shipped = p.shipped.as_ref().map_or("failed".into(), |s| format!("{:.2}", s.period * 1e12));
        let (direct, our_error, shipped_error) = match &c.direct {
            Ok((d, _)) => (
                format!("{:.2}", d.period * 1e12),
                p.ours.as_ref().map_or(String::new(), |o| error_pct(o.period, d.period)),
                p.shipped.as_ref().map_or(String::new(), |s| error_pct(s.period, d.period)),
            ),
            Err(_) => ("failed".into(), String::new(), String::new()),
        };
        let result = if c.passed() { "within" } else { "MISSES" };
        let _ = writeln!(out, "| {} | {} | {ours} | {shipped} | {direct} | {our_error} | {shipped_error} | {result} |", p.ring.name, p.ring.stages.len());
    }
    out.push_str("\nThe result judges our tables only. The shipped tables are the kit's, read for this comparison and never written to our library.\n");

    for c in checked {
        let p = &c.predicted;
        let _ = writeln!(out, "\n## {}\n", p.ring.name);
        if let Err(error) = &p.ours {
            let _ = writeln!(out, "Our tables give no period: {error:#}.");
            continue;
        }
        let ours = p.ours.as_ref().unwrap();
        match &c.direct {
            Err(error) => {
                let _ = writeln!(out, "The direct run gives no period: {error:#}.");
            }
            Ok((period, stages)) => {
                let _ = writeln!(
                    out,
                    "Direct period {:.3} ps, the mean of {CYCLES} periods after {SKIP} left to settle, which ranged from {:.3} ps to {:.3} ps; \
                     net 0 swung from {:.3} V to {:.3} V at the end of the run. Our slews settled in {} rounds. \
                     Each cell gives rise / fall, by the stage's output edge.\n",
                    period.period * 1e12,
                    period.periods.iter().copied().fold(f64::INFINITY, f64::min) * 1e12,
                    period.periods.iter().copied().fold(f64::NEG_INFINITY, f64::max) * 1e12,
                    period.low,
                    period.high,
                    ours.rounds
                );
                let _ = writeln!(out, "| stage | cell | load fF | delay ps, ours | delay ps, direct | output slew ps, ours | output slew ps, direct |\n|---|---|---|---|---|---|---|");
                for (k, (stage, direct)) in ours.stages.iter().zip(stages).enumerate() {
                    let pair = |e: Edges, scale: f64| format!("{:.2} / {:.2}", e.rise * scale, e.fall * scale);
                    let _ = writeln!(
                        out,
                        "| {k} | {} {} to {} | {} | {} | {} | {} | {} |",
                        stage.cell.strip_prefix(crate::pending::CELL_PREFIX).unwrap_or(&stage.cell),
                        stage.pin,
                        stage.output,
                        pair(stage.load, 1e15),
                        pair(stage.delay, 1e12),
                        pair(direct.delay, 1e12),
                        pair(stage.slew_out, 1e12),
                        pair(direct.slew_out, 1e12)
                    );
                }
            }
        }
    }
    out
}

/// `eptick verify rings JOB RING...`: writes the report and fails on any ring beyond the
/// bound or without a figure.
pub fn command(job: &Job, build: &Path, runner: &Runner, paths: &[String]) -> Result<()> {
    let checked = run(job, runner, build, paths)?;
    let summary = runner.summary();
    let text = report(&checked, &summary);
    let path = build.join("reports/verify_rings.md");
    std::fs::create_dir_all(path.parent().unwrap())?;
    std::fs::write(&path, &text).with_context(|| path.display().to_string())?;
    print!("{text}");
    println!("{summary}");
    let names: BTreeSet<&str> = checked.iter().filter(|c| !c.passed()).map(|c| c.predicted.ring.name.as_str()).collect();
    if !names.is_empty() {
        bail!("eptick verify rings: {} beyond the bound or without a figure; see {}", names.into_iter().collect::<Vec<_>>().join(", "), path.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_bound_just_past_each_side() {
        assert!(within_bound(109.99e-12, 100e-12));
        assert!(!within_bound(110.01e-12, 100e-12));
        assert!(within_bound(90.01e-12, 100e-12));
        assert!(!within_bound(89.99e-12, 100e-12));
    }

    const VDD: f64 = 1.8;

    #[test]
    fn the_deck_wires_ties_and_starts_the_ring_as_described() {
        let root = std::env::var_os("PDK_ROOT").map(std::path::PathBuf::from).unwrap_or_else(|| "/opt/pdk".into());
        let kit = crate::kit::kit_paths(&root, "sky130A", "sky130_fd_sc_hd", "tt_025C_1v80").expect("this test reads the kit, set PDK_ROOT");
        let setting = Setting { conditions: crate::kit::read_conditions(&kit.lib).unwrap(), models: kit.models.clone(), section: "tt".into(), constraint_load: 0.0 };
        let text = r#"
            name = "three"
            stages = [
                { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 0.0 },
                { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
                { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 2.0e-15 },
            ]
        "#;
        let ring = Ring::parse(text, "three").unwrap();
        let stage = |cell: &str| ring::StagePrediction {
            cell: cell.into(),
            pin: "A".into(),
            output: "Y".into(),
            inverting: true,
            slew_in: Edges::default(),
            load: Edges::default(),
            delay: Edges::default(),
            slew_out: Edges::default(),
        };
        let prediction = Prediction {
            ring: "three".into(),
            stages: vec![stage("sky130_fd_sc_hd__nand2_1"), stage("sky130_fd_sc_hd__inv_1"), stage("sky130_fd_sc_hd__inv_1")],
            rounds: 2,
            period: 300e-12,
        };
        let written = deck(&setting, &kit.spice, &ring, &prediction).unwrap().text;
        spice::check_control(&written).unwrap();
        assert!(written.starts_with("* ring three, 3 stages, direct run\n"));
        for line in [
            "x0 n0 vpwr 0 0 vpwr vpwr n1 sky130_fd_sc_hd__nand2_1",
            "x1 n1 0 0 vpwr vpwr n2 sky130_fd_sc_hd__inv_1",
            "x2 n2 0 0 vpwr vpwr n0 sky130_fd_sc_hd__inv_1",
            "cw1 n2 0 1.000000e-15",
            "cw2 n0 0 2.000000e-15",
            ".ic v(n0)=0.000000e0 v(n1)=1.800000e0 v(n2)=0.000000e0",
            // 1.5 times 14 predicted periods, at a thousandth of the period a step
            "tran 3.000000e-13 6.300000e-9",
            "meas tran c13 when v(n0)=9.000000e-1 rise=13",
            "meas tran vlo min v(n0) from=5.700000e-9 to=6.300000e-9",
            "meas tran o2r when v(n0)=9.000000e-1 fall=1 from=$&s2r",
        ] {
            assert!(written.lines().any(|l| l.trim() == line), "{line} is not in\n{written}");
        }
        assert!(!written.contains("cw0"), "no wire where the description gives none");
        assert_eq!(written.matches(".subckt sky130_fd_sc_hd__inv_1 ").count(), 1);

        let mut low = ring.clone();
        low.stages[0].ties.insert("B".into(), false);
        assert!(deck(&setting, &kit.spice, &low, &prediction).unwrap().text.contains("x0 n0 0 0 0 vpwr vpwr n1 sky130_fd_sc_hd__nand2_1"));
    }

    /// A trapezoid wave: up in 100 ps, high, down in 100 ps, low; each cycle's length and
    /// levels from the closure.
    fn wave(cycles: usize, shape: impl Fn(usize) -> (f64, f64, f64)) -> (String, f64) {
        let mut points = vec!["0 0".to_string()];
        let mut t = 0.0;
        for k in 0..cycles {
            let (length, low, high) = shape(k);
            for (at, v) in [(0.1, low), (0.1 + 100e-12 / length, high), (0.5, high), (0.5 + 100e-12 / length, low)] {
                points.push(format!("{} {}", num(t + at * length), num(v)));
            }
            t += length;
        }
        (points.join(" "), t)
    }

    /// The period measurement of the ring deck, on a node driven by a PWL source.
    fn measure(pwl: &str, stop: f64) -> Result<Period> {
        let folder = std::env::temp_dir().join(format!("eptick-period-{}-{}", std::process::id(), stop.to_bits() ^ pwl.len() as u64));
        std::fs::create_dir_all(&folder).unwrap();
        let deck = format!(
            "* period of a known wave\nv1 n0 0 pwl({pwl})\nr1 n0 0 1k\n.control\ntran 1e-12 {}\n{}echo \"eptick done\"\n.endc\n.end\n",
            num(stop),
            period_measures("n0", VDD, stop - 1e-9, stop)
        );
        spice::check_control(&deck).unwrap();
        std::fs::write(folder.join("deck.sp"), &deck).unwrap();
        let output = std::process::Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).output().expect("ngspice runs");
        std::fs::remove_dir_all(&folder).ok();
        let text = String::from_utf8_lossy(&output.stderr).to_string() + &String::from_utf8_lossy(&output.stdout);
        read_period(&spice::parse_output(&text).unwrap(), VDD)
    }

    #[test]
    fn a_wave_of_known_period_measures_that_period() {
        let (pwl, end) = wave(20, |_| (500e-12, 0.0, VDD));
        let period = measure(&pwl, end).unwrap();
        assert!((period.period - 500e-12).abs() < 0.01e-12, "{:?}", period);
        assert_eq!(period.periods.len(), CYCLES);
    }

    #[test]
    fn a_wave_that_stops_gives_no_period() {
        // six cycles and then low for the rest of the run
        let (pwl, end) = wave(6, |_| (500e-12, 0.0, VDD));
        let message = format!("{:#}", measure(&pwl, end + 5e-9).unwrap_err());
        assert!(message.contains("rose through mid-rail 6 times where 13 were wanted") && message.contains("outcome kept"), "{message}");
    }

    #[test]
    fn a_wave_that_dies_down_about_mid_rail_gives_no_period() {
        // every crossing comes, but after six cycles the swing is 0.8 V to 1.0 V
        let (pwl, end) = wave(20, |k| if k < 6 { (500e-12, 0.0, VDD) } else { (500e-12, 0.8, 1.0) });
        let message = format!("{:#}", measure(&pwl, end).unwrap_err());
        assert!(message.contains("swings only from 0.800 V to 1.000 V"), "{message}");
    }

    #[test]
    fn a_period_still_changing_gives_no_period() {
        // each cycle 1 % longer than the one before
        let (pwl, end) = wave(20, |k| (500e-12 * 1.01f64.powi(k as i32), 0.0, VDD));
        let message = format!("{:#}", measure(&pwl, end).unwrap_err());
        assert!(message.contains("has not settled"), "{message}");
    }

    #[test]
    fn a_missing_or_garbled_period_line_fails() {
        let line = |text: &str| spice::parse_output(&format!("{text}\neptick done\n")).unwrap();
        let crossings: Vec<String> = (1..=CROSSINGS).map(|k| format!("c{k}={}e-10", k * 5)).collect();
        let good = format!("eptick ring out=1 {} vlo=0 vhi=1.8", crossings.join(" "));
        assert!((read_period(&line(&good), VDD).unwrap().period - 5e-10).abs() < 1e-15);
        assert!(read_period(&line("eptick other out=1"), VDD).unwrap_err().to_string().contains("0 period lines"));
        assert!(read_period(&line(&good.replace("vhi=1.8", "vhi=1.8x")), VDD).is_err());
        assert!(read_period(&line(&good.replace(" vlo=0", "")), VDD).is_err());
        let backwards = good.replace("c7=35e-10", "c7=29e-10");
        assert!(read_period(&line(&backwards), VDD).unwrap_err().to_string().contains("no later than"));
    }
}
