//! Deck results kept by the SHA-256 of the deck text, the ngspice version line and the
//! model library's size and modification time.

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

pub struct Cache {
    folder: PathBuf,
    stamp: String,
}

impl Cache {
    pub fn new(folder: PathBuf, ngspice_version: &str, models: &Path) -> Result<Cache> {
        let meta = std::fs::metadata(models).with_context(|| format!("model library {}", models.display()))?;
        let mtime = meta.modified().ok().and_then(|t| t.duration_since(std::time::UNIX_EPOCH).ok()).map(|d| d.as_secs()).unwrap_or(0);
        std::fs::create_dir_all(&folder).with_context(|| format!("cache folder {}", folder.display()))?;
        Ok(Cache { folder, stamp: format!("{ngspice_version}\n{} {mtime}\n", meta.len()) })
    }

    pub fn key(&self, deck: &str) -> String {
        let mut hash = Sha256::new();
        hash.update(self.stamp.as_bytes());
        hash.update(deck.as_bytes());
        hash.finalize().iter().map(|b| format!("{b:02x}")).collect()
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(format!("{key}.out"))
    }

    pub fn get(&self, deck: &str) -> Option<String> {
        std::fs::read_to_string(self.path(&self.key(deck))).ok()
    }

    /// Written to a temporary name and renamed, so a reader never sees half an entry. The
    /// temporary name holds a count as well as the process id, because two threads can
    /// finish the same deck at once and must not write into one file.
    pub fn put(&self, deck: &str, output: &str) -> Result<()> {
        static WRITES: AtomicUsize = AtomicUsize::new(0);
        let path = self.path(&self.key(deck));
        std::fs::create_dir_all(path.parent().unwrap())?;
        let write = WRITES.fetch_add(1, Ordering::Relaxed);
        let temporary = path.with_extension(format!("tmp{}-{write}", std::process::id()));
        std::fs::write(&temporary, output)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> (PathBuf, Cache) {
        let folder = std::env::temp_dir().join(format!("eptick-cache-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&folder).ok();
        std::fs::create_dir_all(&folder).unwrap();
        let models = folder.join("models.lib");
        std::fs::write(&models, "* stand-in model file for the cache stamp\n").unwrap();
        let cache = Cache::new(folder.join("cache"), "ngspice-45", &models).unwrap();
        (folder, cache)
    }

    #[test]
    fn threads_writing_one_entry_at_once_all_succeed() {
        let (folder, cache) = scratch("race");
        let deck = "* one deck finished by several threads\n.end\n";
        let output = "eptick point id=0 out=1\neptick done\n".repeat(200);
        std::thread::scope(|scope| {
            let writers: Vec<_> = (0..4)
                .map(|_| {
                    scope.spawn(|| {
                        for _ in 0..100 {
                            cache.put(deck, &output)?;
                            assert_eq!(cache.get(deck).as_deref(), Some(output.as_str()), "a reader saw part of an entry");
                        }
                        anyhow::Ok(())
                    })
                })
                .collect();
            for writer in writers {
                writer.join().unwrap().unwrap_or_else(|e| panic!("a write failed: {e:#}"));
            }
        });

        // every temporary file was renamed
        let entry = cache.path(&cache.key(deck));
        let left: Vec<_> = std::fs::read_dir(entry.parent().unwrap()).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(left, [entry.file_name().unwrap()]);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_temporary_file_left_by_a_killed_writer_is_not_read() {
        let (folder, cache) = scratch("stray");
        let deck = "* deck whose writer was killed before the rename\n.end\n";
        let entry = cache.path(&cache.key(deck));
        std::fs::create_dir_all(entry.parent().unwrap()).unwrap();
        std::fs::write(entry.with_extension("tmp4242"), "eptick point id=0 out=1\neptick done\n").unwrap();
        assert_eq!(cache.get(deck), None);

        cache.put(deck, "eptick point id=0 out=2\neptick done\n").unwrap();
        assert_eq!(cache.get(deck).as_deref(), Some("eptick point id=0 out=2\neptick done\n"));
        std::fs::remove_dir_all(&folder).ok();
    }
}
