//! A pool of workers, each with its own run folder, running `ngspice -b` one deck at a time.

use super::cache::Cache;
use super::{parse_output, Record};
use anyhow::{anyhow, bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};

#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
}

#[derive(Debug, Clone)]
pub struct DeckOutput {
    pub records: Vec<Record>,
    pub cached: bool,
}

/// The kit's ngspice settings, written beside every deck.
const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";

pub struct Runner {
    workers: usize,
    work: PathBuf,
    cache: Cache,
    /// run folders not in use; a deck waits here for one, so that concurrent calls of
    /// `run` never start more ngspice processes than there are workers
    slots: Mutex<Vec<usize>>,
    freed: Condvar,
    pub decks_run: AtomicUsize,
    pub decks_cached: AtomicUsize,
    pub transients: AtomicUsize,
    pub decks_failed: AtomicUsize,
    pub decks_done: AtomicUsize,
    pub decks_queued: AtomicUsize,
}

pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice").arg("-v").output().context("cannot start ngspice")?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|l| l.contains("ngspice-"))
        .map(|l| l.trim().to_string())
        .ok_or_else(|| anyhow!("ngspice -v printed no version line"))
}

impl Runner {
    pub fn new(build: &Path, workers: usize, models: &Path) -> Result<Runner> {
        let cache_folder = match std::env::var_os("EPTICK_CACHE") {
            Some(folder) => PathBuf::from(folder),
            None => build.join("cache"),
        };
        let cache = Cache::new(cache_folder, &ngspice_version()?, models)?;
        let workers = workers.max(1);
        Ok(Runner {
            workers,
            work: build.join("work"),
            cache,
            slots: Mutex::new((0..workers).rev().collect()),
            freed: Condvar::new(),
            decks_run: AtomicUsize::new(0),
            decks_cached: AtomicUsize::new(0),
            transients: AtomicUsize::new(0),
            decks_failed: AtomicUsize::new(0),
            decks_done: AtomicUsize::new(0),
            decks_queued: AtomicUsize::new(0),
        })
    }

    pub fn workers(&self) -> usize {
        self.workers
    }

    /// Run every deck, cached or not, and return the results in the order given.
    pub fn run(&self, decks: &[Deck]) -> Vec<Result<DeckOutput>> {
        self.decks_queued.fetch_add(decks.len(), Ordering::SeqCst);
        std::thread::scope(|scope| {
            let handles: Vec<_> = decks.iter().map(|deck| scope.spawn(move || self.run_counted(deck))).collect();
            handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("a deck's thread panicked")))).collect()
        })
    }

    fn run_counted(&self, deck: &Deck) -> Result<DeckOutput> {
        let result = self.run_one(deck);
        match &result {
            Ok(output) => {
                let transients = output.records.iter().filter(|r| r.is_transient()).count();
                self.transients.fetch_add(transients, Ordering::SeqCst);
            }
            Err(_) => {
                self.decks_failed.fetch_add(1, Ordering::SeqCst);
            }
        }
        self.decks_done.fetch_add(1, Ordering::SeqCst);
        self.progress();
        result
    }

    fn progress(&self) {
        let done = self.decks_done.load(Ordering::SeqCst);
        let total = self.decks_queued.load(Ordering::SeqCst);
        let run = self.decks_run.load(Ordering::SeqCst);
        let cached = self.decks_cached.load(Ordering::SeqCst);
        let width = 30;
        let filled = if total == 0 { width } else { done * width / total };
        eprintln!(
            "[{}{}] decks {done}/{total}, {run} run and {cached} cached so far, {} left",
            "#".repeat(filled),
            "-".repeat(width - filled),
            total - done
        );
    }

    fn run_one(&self, deck: &Deck) -> Result<DeckOutput> {
        super::check_control(&deck.text).with_context(|| format!("deck {}", deck.name))?;
        if let Some(text) = self.cache.get(&deck.text) {
            if let Ok(records) = parse_output(&text) {
                self.decks_cached.fetch_add(1, Ordering::SeqCst);
                return Ok(DeckOutput { records, cached: true });
            }
        }
        let slot = {
            let mut free = self.slots.lock().unwrap();
            loop {
                if let Some(slot) = free.pop() {
                    break slot;
                }
                free = self.freed.wait(free).unwrap();
            }
        };
        let result = self.run_in(slot, deck);
        self.slots.lock().unwrap().push(slot);
        self.freed.notify_one();
        result
    }

    fn run_in(&self, slot: usize, deck: &Deck) -> Result<DeckOutput> {
        let folder = self.work.join(slot.to_string());
        std::fs::create_dir_all(&folder).with_context(|| format!("run folder {}", folder.display()))?;
        std::fs::write(folder.join(".spiceinit"), SPICEINIT)?;
        let deck_path = folder.join("deck.sp");
        std::fs::write(&deck_path, &deck.text)?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("HOME", &folder)
            .output()
            .with_context(|| format!("deck {}: cannot start ngspice", deck.name))?;
        self.decks_run.fetch_add(1, Ordering::SeqCst);
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        let mut log = std::fs::File::create(folder.join("deck.log"))?;
        writeln!(log, "{stdout}\n{stderr}")?;
        if !output.status.success() {
            bail!("deck {}: ngspice exited with {} ({})", deck.name, output.status, last_line(&stderr, &stdout));
        }
        let combined = format!("{stderr}\n{stdout}");
        let records = parse_output(&combined).with_context(|| format!("deck {}", deck.name))?;
        let mut kept = String::new();
        for line in combined.lines().map(str::trim).filter(|l| l.starts_with("eptick ")) {
            kept.push_str(line);
            kept.push('\n');
        }
        self.cache.put(&deck.text, &kept)?;
        Ok(DeckOutput { records, cached: false })
    }

    pub fn summary(&self) -> String {
        let run = self.decks_run.load(Ordering::SeqCst);
        let cached = self.decks_cached.load(Ordering::SeqCst);
        format!(
            "decks: {} ({run} run, {cached} cached, {} failed), transients: {}",
            run + cached,
            self.decks_failed.load(Ordering::SeqCst),
            self.transients.load(Ordering::SeqCst)
        )
    }
}

fn last_line<'a>(stderr: &'a str, stdout: &'a str) -> &'a str {
    stderr.lines().chain(stdout.lines()).filter(|l| !l.trim().is_empty()).last().unwrap_or("no output")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("eptick-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    const GOOD: &str = "* good\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nlet out = 1\necho \"eptick point id=0 out=$&out\"\necho \"eptick done\"\n.endc\n.end\n";
    const BROKEN: &str = "* broken\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\ntran 1n 10n\necho \"eptick done\"\n.endc\n.end\n";

    #[test]
    fn a_failed_deck_is_not_cached_and_a_good_one_is() {
        let folder = scratch("cache");
        let models = folder.join("models.lib");
        std::fs::write(&models, "* stand-in model file for the cache stamp\n").unwrap();
        std::env::remove_var("EPTICK_CACHE");
        let runner = Runner::new(&folder, 2, &models).unwrap();
        let decks = [Deck { name: "good".into(), text: GOOD.into() }, Deck { name: "broken".into(), text: BROKEN.into() }];
        let results = runner.run(&decks);
        assert!(results[0].as_ref().is_ok_and(|o| !o.cached && o.records.len() == 1));
        assert!(results[1].is_err());
        assert!(runner.cache.get(GOOD).is_some());
        assert!(runner.cache.get(BROKEN).is_none());
        let again = runner.run(&decks[..1]);
        assert!(again[0].as_ref().is_ok_and(|o| o.cached));
        assert_eq!(runner.decks_failed.load(Ordering::SeqCst), 1);
        assert_eq!(runner.transients.load(Ordering::SeqCst), 2, "cached decks are counted too");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_changed_netlist_changes_the_key() {
        let folder = scratch("key");
        let models = folder.join("models.lib");
        std::fs::write(&models, "* stand-in\n").unwrap();
        let cache = Cache::new(folder.join("cache"), "ngspice-45", &models).unwrap();
        let netlist = ".subckt cell A Y\nX0 Y A VGND VNB nfet w=650000u l=150000u\n.ends\n";
        let longer = netlist.replace("l=150000u", "l=300000u");
        assert_ne!(cache.key(netlist), cache.key(&longer));
        assert_eq!(cache.key(netlist), cache.key(netlist));
        let other_version = Cache::new(folder.join("cache"), "ngspice-46", &models).unwrap();
        assert_ne!(cache.key(netlist), other_version.key(netlist));
        std::fs::remove_dir_all(&folder).ok();
    }
}
