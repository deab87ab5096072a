//! Deck results kept by the SHA-256 of the deck text, the ngspice version line and the
//! model library's size and modification time.

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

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

    /// Written to a temporary name and renamed, so a reader never sees half an entry.
    pub fn put(&self, deck: &str, output: &str) -> Result<()> {
        let path = self.path(&self.key(deck));
        std::fs::create_dir_all(path.parent().unwrap())?;
        let temporary = path.with_extension(format!("tmp{}", std::process::id()));
        std::fs::write(&temporary, output)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }
}
