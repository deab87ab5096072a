// A characterisation killed part way resumes from its deck cache to the same models

use std::os::unix::process::{CommandExt, ExitStatusExt};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Duration;

const JOB: &str = "tests/cases/jobs/resume.toml";

/// The first run's cache is polled this many times, 100 ms apart, which is about five
/// minutes. Its first deck takes about 7 s, so the bound is only reached by a run that hangs.
const POLLS: usize = 3000;
const POLL: Duration = Duration::from_millis(100);

/// Polls for the killed run's processes to go, 100 ms apart.
const EXIT_POLLS: usize = 100;

const SIGKILL: i32 = 9;

// std signals a single child only, and the run's ngspice processes must go with it
extern "C" {
    fn kill(pid: i32, signal: i32) -> i32;
}

/// The counts of the line `decks: N (R run, C cached, F failed), transients: T`.
#[derive(Debug, PartialEq)]
struct Summary {
    decks: usize,
    run: usize,
    cached: usize,
    failed: usize,
    transients: usize,
}

fn parse_summary(line: &str) -> Option<Summary> {
    let rest = line.strip_prefix("decks: ")?;
    let (decks, rest) = rest.split_once(" (")?;
    let (run, rest) = rest.split_once(" run, ")?;
    let (cached, rest) = rest.split_once(" cached, ")?;
    let (failed, transients) = rest.split_once(" failed), transients: ")?;
    let count = |text: &str| if text.bytes().all(|b| b.is_ascii_digit()) { text.parse::<usize>().ok() } else { None };
    Some(Summary { decks: count(decks)?, run: count(run)?, cached: count(cached)?, failed: count(failed)?, transients: count(transients)? })
}

/// The one summary line of a run's output, whose decks must be those run plus those cached.
fn summary(stdout: &str) -> Result<Summary, String> {
    let lines: Vec<&str> = stdout.lines().filter(|l| l.starts_with("decks: ")).collect();
    let [line] = lines[..] else {
        return Err(format!("{} summary lines in the output, where one was expected", lines.len()));
    };
    let counts = parse_summary(line).ok_or_else(|| format!("unreadable summary line `{line}`"))?;
    if counts.decks != counts.run + counts.cached {
        return Err(format!("summary line `{line}`: the decks are not those run plus those cached"));
    }
    Ok(counts)
}

fn characterise(build: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_eptick"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env_remove("EPTICK_CACHE")
        .args(["-j", "2", "--build"])
        .arg(build)
        .args(["characterise", JOB]);
    command
}

/// A run to its end in `build`, which must succeed, and its summary.
fn run_to_end(build: &Path) -> Summary {
    let output = characterise(build).output().expect("the eptick binary starts");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "eptick characterise in {} ended with {}\n{stdout}\n{stderr}", build.display(), output.status);
    summary(&stdout).unwrap_or_else(|e| panic!("eptick characterise in {}: {e}\n{stdout}", build.display()))
}

/// Finished cache entries, `KEY.out` in a folder named by the key's first two digits.
fn entries(cache: &Path) -> Vec<PathBuf> {
    let folders = match std::fs::read_dir(cache) {
        Ok(folders) => folders,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Vec::new(),
        Err(error) => panic!("{}: {error}", cache.display()),
    };
    let mut found = Vec::new();
    for folder in folders {
        let folder = folder.unwrap().path();
        for file in std::fs::read_dir(&folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display())) {
            let file = file.unwrap().path();
            if file.extension().is_some_and(|e| e == "out") {
                found.push(file);
            }
        }
    }
    found.sort();
    found
}

/// Processes of a group that have not yet exited. A zombie waiting for its new parent is dead
/// already, so it is not counted.
fn group_members(group: u32) -> Vec<u32> {
    let mut members = Vec::new();
    for entry in std::fs::read_dir("/proc").expect("/proc lists the processes") {
        let entry = entry.unwrap();
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };

        // a process can exit between the listing and this read
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else { continue };

        // state, parent and group follow the command name, which can hold spaces
        let fields: Vec<&str> = stat.rsplit_once(") ").map(|(_, rest)| rest.split_whitespace().collect()).unwrap_or_default();
        let [state, _, pgrp, ..] = fields[..] else { panic!("/proc/{pid}/stat is unreadable: {stat}") };
        if pgrp == group.to_string() && state != "Z" && state != "X" {
            members.push(pid);
        }
    }
    members
}

fn json_files(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .unwrap_or_else(|e| panic!("{}: {e}", folder.display()))
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|name| name.ends_with(".json"))
        .collect();
    names.sort();
    names
}

#[test]
fn a_killed_run_resumes_to_the_same_models() {
    let root = std::env::temp_dir().join(format!("eptick-resume-{}", std::process::id()));
    std::fs::remove_dir_all(&root).ok();
    std::fs::create_dir_all(&root).unwrap();
    let stopped = root.join("stopped");
    let fresh = root.join("fresh");
    let log = |name: &str| std::fs::File::create(root.join(name)).unwrap();
    let logs = || {
        let read = |name: &str| std::fs::read_to_string(root.join(name)).unwrap_or_default();
        format!("{}\n{}", read("stopped.stdout"), read("stopped.stderr"))
    };

    // first run, killed once a deck is cached
    let mut child = characterise(&stopped)
        .process_group(0)
        .stdout(Stdio::from(log("stopped.stdout")))
        .stderr(Stdio::from(log("stopped.stderr")))
        .spawn()
        .expect("the eptick binary starts");
    let group = child.id();
    let mut polls = 0;
    while entries(&stopped.join("cache")).is_empty() {
        if let Some(status) = child.try_wait().unwrap() {
            panic!("the first run ended with {status} before a deck was cached and it could be killed\n{}", logs());
        }
        polls += 1;
        if polls == POLLS {
            unsafe { kill(-(group as i32), SIGKILL) };
            child.wait().unwrap();
            panic!("no deck was cached in {POLLS} polls of the first run\n{}", logs());
        }
        std::thread::sleep(POLL);
    }
    assert_eq!(unsafe { kill(-(group as i32), SIGKILL) }, 0, "the first run's process group {group} could not be killed");
    let status = child.wait().unwrap();
    assert_eq!(status.signal(), Some(SIGKILL), "the first run ended with {status} before the kill reached it\n{}", logs());

    // its ngspice processes must be gone before the second run uses the same run folders
    let mut left = group_members(group);
    for _ in 0..EXIT_POLLS {
        if left.is_empty() {
            break;
        }
        std::thread::sleep(POLL);
        left = group_members(group);
    }
    assert!(left.is_empty(), "processes {left:?} of the killed run are still running");
    assert!(!stopped.join("models").exists(), "the killed run wrote its models, so it had finished");
    let cached = entries(&stopped.join("cache"));
    println!("killed after {polls} polls, with {} finished entries in the cache", cached.len());

    // the same command again, from the cache
    let resumed = run_to_end(&stopped);
    println!("resumed: {resumed:?}");
    assert_eq!(resumed.failed, 0, "{resumed:?}");
    assert!(resumed.cached > 0, "{resumed:?}");
    assert_eq!(resumed.cached, cached.len(), "the resumed run did not take every entry the killed run finished: {resumed:?}");
    assert!(resumed.run > 0, "the killed run had finished every deck: {resumed:?}");

    // Every finished entry of the resumed run is placed in the fresh cache under the
    // temporary name a killed writer leaves, holding a complete result. None may be read.
    let finished = entries(&stopped.join("cache"));
    assert_eq!(finished.len(), resumed.decks, "the resumed run's cache does not hold one entry a deck");
    for entry in &finished {
        let relative = entry.strip_prefix(stopped.join("cache")).unwrap();
        let stray = fresh.join("cache").join(relative).with_extension("tmp4242");
        std::fs::create_dir_all(stray.parent().unwrap()).unwrap();
        std::fs::copy(entry, &stray).unwrap();
    }

    // a run without a stop, in a folder of its own
    let whole = run_to_end(&fresh);
    println!("whole: {whole:?}");
    assert_eq!(whole, Summary { decks: resumed.decks, run: resumed.decks, cached: 0, failed: 0, transients: resumed.transients });
    let keys = |folder: &Path| -> Vec<PathBuf> { entries(&folder.join("cache")).iter().map(|e| e.strip_prefix(folder).unwrap().to_path_buf()).collect() };
    assert_eq!(keys(&stopped), keys(&fresh), "the two runs cached different decks");

    // models byte for byte
    let models = json_files(&stopped.join("models"));
    assert!(!models.is_empty(), "the resumed run wrote no models");
    assert_eq!(models, json_files(&fresh.join("models")));
    for name in &models {
        let ours = std::fs::read(stopped.join("models").join(name)).unwrap();
        let theirs = std::fs::read(fresh.join("models").join(name)).unwrap();
        assert!(ours == theirs, "models/{name} differs between the resumed run and the whole run");
    }
    std::fs::remove_dir_all(&root).ok();
}

#[test]
fn a_summary_line_is_read() {
    let text = "budget: not held\ndecks: 4 (3 run, 1 cached, 0 failed), transients: 42\n";
    assert_eq!(summary(text), Ok(Summary { decks: 4, run: 3, cached: 1, failed: 0, transients: 42 }));
}

#[test]
fn a_missing_or_garbled_summary_line_fails() {
    for text in [
        "",
        "decks 4 (3 run, 1 cached, 0 failed), transients: 42",
        "decks: 4 (3 run, 1 cached), transients: 42",
        "decks: four (3 run, 1 cached, 0 failed), transients: 42",
        "decks: 4 (3 run, 1 cached, -0 failed), transients: 42",
        "decks: 4 (3 run, 1 cached, 0 failed), transients: 42 more",
        "decks: 4 (3 run, 1 cached, 0 failed), transients:",
        "decks: 4 (3 run, 1 cached, 0 failed), transients: 42\ndecks: 4 (3 run, 1 cached, 0 failed), transients: 42",
    ] {
        assert!(summary(text).is_err(), "{text:?} was read");
    }
}

#[test]
fn decks_must_be_those_run_plus_those_cached() {
    assert!(summary("decks: 5 (3 run, 1 cached, 0 failed), transients: 42").is_err());
    assert!(summary("decks: 3 (3 run, 1 cached, 0 failed), transients: 42").is_err());
    assert!(summary("decks: 4 (1 run, 3 cached, 0 failed), transients: 42").is_ok());
}
