use anyhow::{bail, Context, Result};
use eptick::budget::{self, Counts};
use eptick::characterise::{self, CellResult};
use eptick::job::{self, Job};
use eptick::spice::Runner;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: eptick [-j N] [--build DIR] COMMAND
commands:
  run [JOB]            characterise (default: the job compiled in), write the library, time the
                       example paths and rings, and write the reports; fails when the decks or
                       transients pass the job's [budget]
  characterise JOB     characterise only, writing build/models/ and the reports on them, and held
                       to the budget as run is
  liberty [JOB]        write the library from build/models/ without running ngspice
  second [JOB]         direct runs either side of hold, inside the pushout fit, near the capture
                       boundary and at one tccq point, against build/models/
  verify clock-to-q [JOB]  clock-to-Q and latch D-to-Q tables at the seeded points off the grid
  verify contour [JOB]     contours and constraint tables at points the characteriser never measured
  verify rings JOB RING... ring periods against direct runs of the whole rings
  verify paths [JOB] PATH... [--predicted FILE | --lib FILE [--contours CSV] [--pushouts CSV]]
                       whole paths against direct runs; predictions from the calculator on the
                       build's library (or the one --lib names), or from FILE
  budget [JOB]         the decks and transients that run or characterise, second and the four
                       verify commands wrote to build/counts/ once their decks had run, with the
                       direct checks' transients added up and held to the job's direct_transients
  ring RING...         ring periods from build/models/, with the kit's shipped tables beside them
  time [--lib FILE] [--contours CSV] [--pushouts CSV] PATH...
                       time paths against a written library (default build/lib/tt/), its contours
                       and the flip-flops' pushouts (default: pushouts.csv beside the contours)
  pending LIST --lib FILE [--lib FILE...] --contours CSV MISSES...
                       print the pending list and hold it to the libraries, contours.csv and misses
                       this build wrote (a library named *_contours is taken as the contour library)
  report [--signoff DIR]
                       kit errors by arc class from signoff's reference table, delays and
                       slews in per cent and constraints in ps, with signoff's two kit medians
                       as its report.json gives them (default DIR: signoff/eptick under the
                       build folder)";

struct Options {
    workers: usize,
    build: PathBuf,
    command: Vec<String>,
}

fn options() -> Result<Options> {
    let mut args = std::env::args().skip(1);
    let mut workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let mut build = PathBuf::from("build");
    let mut command = Vec::new();
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "-j" => workers = args.next().context("-j needs a count")?.parse().context("-j needs a whole number")?,
            "--build" => build = args.next().context("--build needs a folder")?.into(),
            "-h" | "--help" => {
                println!("{USAGE}");
                std::process::exit(0);
            }
            _ => command.push(arg),
        }
    }
    if command.is_empty() {
        bail!("{USAGE}");
    }
    Ok(Options { workers, build, command })
}

fn load_job(argument: Option<&String>) -> Result<Job> {
    match argument {
        Some(path) => Job::load(Path::new(path)),
        None => Job::parse(job::DEFAULT, "the default job"),
    }
}

/// The example paths and rings against the library just written, as `eptick time` and
/// `eptick ring` would time them.
fn time_examples(job: &Job, build: &Path) -> Result<()> {
    let listed = |folder: &str| -> Result<Vec<String>> {
        let mut files: Vec<String> = std::fs::read_dir(folder)
            .with_context(|| format!("{folder}: cannot read the examples"))?
            .map(|entry| entry.map(|e| e.path().display().to_string()))
            .collect::<std::io::Result<Vec<_>>>()?
            .into_iter()
            .filter(|name| name.ends_with(".toml"))
            .collect();
        files.sort();
        if files.is_empty() {
            bail!("{folder}: no examples");
        }
        Ok(files)
    };
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;

    let (text, timed) = eptick::calc::time::command(build, &listed("tests/cases/paths")?)?;
    std::fs::write(reports.join("paths.md"), &text)?;
    for (desc, result) in &timed {
        println!("{}", eptick::calc::time::summary_line(desc, result));
    }
    let (text, rings) = eptick::ring::command(job, build, &listed("tests/cases/rings")?)?;
    std::fs::write(reports.join("rings.md"), &text)?;
    let failed_paths = timed.iter().filter(|(_, r)| r.is_err()).count();
    let failed_rings = rings.iter().filter(|p| p.ours.is_err()).count();
    if failed_paths + failed_rings > 0 {
        bail!("{failed_paths} example paths and {failed_rings} rings could not be timed; see {}", reports.display());
    }
    println!("{} example paths timed, their SDF in {}; {} rings predicted", timed.len(), build.join("sdf").display(), rings.len());
    Ok(())
}

fn main() {
    if let Err(error) = real_main() {
        eprintln!("eptick: {error:#}");
        std::process::exit(1);
    }
}

fn real_main() -> Result<()> {
    let options = options()?;
    let command = options.command[0].as_str();
    let rest = &options.command[1..];
    match command {
        "run" | "characterise" => {
            budget::remove(&options.build, budget::CHARACTERISE)?;
            let job = load_job(rest.first())?;
            let paths = characterise::kit_paths(&job)?;
            let runner = Runner::new(&options.build, options.workers, &paths.models)?;
            let results = characterise::run_job(&job, Path::new("cells"), &runner);
            let summary = runner.summary();
            let results = results?;
            eptick::output::write_models(&options.build, &results)?;
            eptick::output::write_characterise_report(&options.build, &job, &results, &summary)?;
            eptick::metastability::write_report(&options.build, &job, Path::new("cells"), &summary)?;
            eptick::output::write_misses(&options.build, &results)?;
            let examples = match command {
                "run" => {
                    eptick::output::write_library(&options.build, &job)?;
                    time_examples(&job, &options.build)
                }
                _ => Ok(()),
            };
            println!("{summary}");
            let excluded: usize = results.iter().map(|r: &CellResult| r.model.excluded.len()).sum();
            if excluded > 0 {
                println!("{excluded} parts left out of the library; see {}", options.build.join("reports/characterise.md").display());
            }

            // counts, held even when an example could not be timed
            let counts = Counts::of(&runner);
            budget::write(&options.build, budget::CHARACTERISE, &counts)?;
            let held = budget::hold_characterisation(&counts, job.budget.as_ref());
            match &held {
                Ok(line) => println!("{line}"),
                Err(past) if examples.is_err() => eprintln!("eptick: {past}"),
                Err(_) => {}
            }
            examples?;
            held.map(|_| ())
        }
        "liberty" => {
            let job = load_job(rest.first())?;
            eptick::output::write_library(&options.build, &job)?;
            println!("decks: 0 (0 run, 0 cached, 0 failed), transients: 0");
            Ok(())
        }
        "second" => {
            budget::remove(&options.build, "second")?;
            let job = load_job(rest.first())?;
            let paths = characterise::kit_paths(&job)?;
            let runner = Runner::new(&options.build, options.workers, &paths.models)?;
            let lines = eptick::second::run(&job, &options.build, &runner)?;
            let summary = runner.summary();
            let text = eptick::second::report(&lines, &summary)?;
            let path = options.build.join("reports/second.md");
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, &text)?;
            print!("{text}");
            println!("{summary}");
            budget::write(&options.build, "second", &Counts::of(&runner))?;
            let missed = lines.iter().filter(|l| !l.passed).count();
            if missed > 0 {
                bail!("{missed} second calculations miss");
            }
            Ok(())
        }
        "ring" => {
            let (text, predicted) = eptick::ring::command(&load_job(None)?, &options.build, rest)?;
            let path = options.build.join("reports/rings.md");
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, &text)?;
            print!("{text}");
            println!("decks: 0 (0 run, 0 cached, 0 failed), transients: 0");
            let failed = predicted.iter().filter(|p| p.ours.is_err()).count();
            if failed > 0 {
                bail!("{failed} of {} rings have no period from our tables; see {}", predicted.len(), path.display());
            }
            Ok(())
        }
        "time" => {
            let (text, results) = eptick::calc::time::command(&options.build, rest)?;
            let path = options.build.join("reports/paths.md");
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, &text)?;
            for (desc, result) in &results {
                println!("{}", eptick::calc::time::summary_line(desc, result));
            }
            println!("report: {}", path.display());
            let failed = results.iter().filter(|(_, r)| r.is_err()).count();
            if failed > 0 {
                bail!("{failed} of {} paths could not be timed; see {}", results.len(), path.display());
            }
            Ok(())
        }
        "verify" if rest.first().map(String::as_str) == Some("paths") => {
            budget::remove(&options.build, "verify_paths")?;
            eptick::verify::paths::command(&options.build, options.workers, &rest[1..])
        }
        "verify" => {
            let what = rest.first().map(String::as_str).unwrap_or("");
            let counted = format!("verify_{}", what.replace('-', "_"));
            if budget::DIRECT.contains(&counted.as_str()) {
                budget::remove(&options.build, &counted)?;
            }
            let job = load_job(rest.get(1))?;
            let paths = characterise::kit_paths(&job)?;
            let runner = Runner::new(&options.build, options.workers, &paths.models)?;
            let (title, rows, tables, left_out) = match what {
                "rings" => {
                    let outcome = eptick::verify::rings::command(&job, &options.build, &runner, rest.get(2..).unwrap_or(&[]));
                    budget::write(&options.build, &counted, &Counts::of(&runner))?;
                    return outcome;
                }
                "clock-to-q" => {
                    let rows = eptick::verify::clock_to_q::run(&job, &options.build, &runner)?;
                    ("Clock-to-Q and latch D-to-Q at seeded points off the grid", rows, vec![], vec![])
                }
                "contour" => {
                    let outcome = eptick::verify::contour::run(&job, &options.build, &runner)?;
                    ("Contours and constraint tables at unseen points", outcome.contour_rows, outcome.table_rows, outcome.left_out_rows)
                }
                other => bail!("eptick verify {other:?}: the verify commands are clock-to-q, contour, rings and paths"),
            };
            let summary = runner.summary();
            let gated: Vec<_> = rows.iter().chain(tables.iter()).cloned().collect();
            let mut text = eptick::verify::report(title, &gated, &summary);
            if !left_out.is_empty() {
                text.push_str("\n## Contours the job leaves out\n\n");
                text.push_str("These contours are traced and checked, and left out of contours.csv and the contour library. They do not gate; each one that misses stands in signoff/pending.\n\n");
                let rows: Vec<_> = left_out.iter().map(|(_, row)| row.clone()).collect();
                text.push_str(&eptick::verify::report("Left-out contours at unseen points", &rows, &summary).replacen("# ", "### ", 1));
            }
            let stem = what.replace('-', "_");
            let path = options.build.join(format!("reports/verify_{stem}.md"));
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, &text)?;
            std::fs::write(options.build.join(format!("reports/misses_verify_{stem}.txt")), eptick::verify::left_out_misses(&left_out))?;
            println!("{}", text.lines().nth(2).unwrap_or(""));
            println!("{summary}");
            budget::write(&options.build, &counted, &Counts::of(&runner))?;
            let missed = gated.iter().filter(|r| !r.passed).count();
            if gated.is_empty() {
                bail!("eptick verify {what}: nothing was compared");
            }
            if missed > 0 {
                bail!("eptick verify {what}: {missed} figures beyond the bound; see {}", path.display());
            }
            Ok(())
        }
        "budget" => {
            let job = load_job(rest.first())?;
            let sheet = budget::sheet(&options.build, job.budget.as_ref());
            for line in sheet.lines.iter().chain(&sheet.problems) {
                println!("{line}");
            }
            if !sheet.problems.is_empty() {
                bail!("the budget check fails on what is listed above");
            }
            Ok(())
        }
        "pending" => {
            let report = eptick::pending::check(&eptick::pending::Arguments::parse(rest)?)?;
            print!("{}", report.text());
            if !report.problems.is_empty() {
                bail!("the pending check fails on {} problems, listed above", report.problems.len());
            }
            Ok(())
        }
        "report" => {
            let folder = eptick::report::signoff_folder(&options.build, rest)?;
            let path = options.build.join("reports/kit_errors.md");
            match std::fs::remove_file(&path) {
                Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(error).context(format!("{}: cannot remove the old report", path.display())),
                _ => {}
            }
            let report = eptick::report::run(&folder, Path::new("cells"))?;
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, &report.text)?;
            for line in &report.summary {
                println!("{line}");
            }
            println!("report: {}", path.display());
            Ok(())
        }
        other => bail!("unknown command {other}\n{USAGE}"),
    }
}
