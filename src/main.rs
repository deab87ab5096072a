use anyhow::{bail, Context, Result};
use eptick::characterise::{self, CellResult};
use eptick::job::{self, Job};
use eptick::spice::Runner;
use std::path::{Path, PathBuf};

const USAGE: &str = "usage: eptick [-j N] [--build DIR] COMMAND
commands:
  run [JOB]            characterise (default: the job compiled in), write the library and reports
  characterise JOB     characterise only, writing build/models/
  liberty [JOB]        write the library from build/models/ without running ngspice
  second [JOB]         direct runs either side of hold and at one tccq point, against build/models/";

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
            let job = load_job(rest.first())?;
            let paths = characterise::kit_paths(&job)?;
            let runner = Runner::new(&options.build, options.workers, &paths.models)?;
            let results = characterise::run_job(&job, Path::new("cells"), &runner);
            let summary = runner.summary();
            let results = results?;
            eptick::output::write_models(&options.build, &results)?;
            eptick::output::write_characterise_report(&options.build, &job, &results, &summary)?;
            eptick::output::write_misses(&options.build, &results)?;
            if command == "run" {
                eptick::output::write_library(&options.build, &job)?;
            }
            println!("{summary}");
            let excluded: usize = results.iter().map(|r: &CellResult| r.model.excluded.len()).sum();
            if excluded > 0 {
                println!("{excluded} parts left out of the library; see {}", options.build.join("reports/characterise.md").display());
            }
            Ok(())
        }
        "liberty" => {
            let job = load_job(rest.first())?;
            eptick::output::write_library(&options.build, &job)?;
            println!("decks: 0 (0 run, 0 cached, 0 failed), transients: 0");
            Ok(())
        }
        "second" => {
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
            let missed = lines.iter().filter(|l| !l.passed).count();
            if missed > 0 {
                bail!("{missed} second calculations miss");
            }
            Ok(())
        }
        other => bail!("unknown command {other}\n{USAGE}"),
    }
}
