use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::deck::Deck;
use crate::error::{Error, Result};
use crate::kit::hex;

/// Resident memory one ngspice worker may take, for the worker bound.
const WORKER_BYTES: u64 = 1 << 30;

pub struct Runner {
    pub build: PathBuf,
    pub jobs: usize,
    pub ngspice_version: String,
    pub model_digest: String,
    transients: AtomicUsize,
    fresh: AtomicUsize,
    progress: Mutex<(usize, usize)>,
}

/// One finished deck: where it was written and what ngspice printed.
#[derive(Debug, Clone)]
pub struct Output {
    pub deck_path: PathBuf,
    pub hash: String,
    pub stdout: String,
    pub cached: bool,
}

pub struct Summary {
    pub decks: usize,
    pub fresh_decks: usize,
    pub transients: usize,
    pub wall_seconds: f64,
    pub core_seconds: f64,
}

impl Runner {
    pub fn new(build: &Path, jobs: Option<usize>, model_digest: String) -> Result<Runner> {
        let version = ngspice_version()?;
        let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        let by_memory = (available_memory()? / WORKER_BYTES).max(1) as usize;
        let jobs = jobs.unwrap_or(cores).min(cores).min(by_memory).max(1);
        Ok(Runner {
            build: build.to_path_buf(),
            jobs,
            ngspice_version: version,
            model_digest,
            transients: AtomicUsize::new(0),
            fresh: AtomicUsize::new(0),
            progress: Mutex::new((0, 0)),
        })
    }

    pub fn key(&self, deck: &Deck) -> String {
        let mut hasher = Sha256::new();
        hasher.update(deck.text.as_bytes());
        hasher.update(b"\0");
        hasher.update(self.ngspice_version.as_bytes());
        hasher.update(b"\0");
        hasher.update(self.model_digest.as_bytes());
        hex(&hasher.finalize())
    }

    /// Runs every deck, each in one ngspice process with one thread, at most
    /// `jobs` at once. Results come back in the order of the decks.
    pub fn run_all(&self, decks: &[Deck]) -> Result<Vec<Output>> {
        let total: usize = decks.iter().map(|deck| deck.runs.len()).sum();
        *self.progress.lock().unwrap() = (0, total);
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(self.jobs)
            .build()
            .map_err(|e| Error::Deck(format!("thread pool: {}", e)))?;
        pool.install(|| decks.par_iter().map(|deck| self.run_one(deck)).collect())
    }

    fn run_one(&self, deck: &Deck) -> Result<Output> {
        let hash = self.key(deck);
        let deck_dir = self.build.join("decks");
        std::fs::create_dir_all(&deck_dir).map_err(|e| Error::io(&deck_dir, e))?;
        let deck_path = deck_dir.join(format!("{}.sp", deck.name));
        std::fs::write(&deck_path, &deck.text).map_err(|e| Error::io(&deck_path, e))?;

        let cache_dir = self.build.join("cache");
        let cached_path = cache_dir.join(format!("{}.out", hash));
        if let Ok(stdout) = std::fs::read_to_string(&cached_path) {
            self.advance(deck.runs.len());
            return Ok(Output { deck_path, hash, stdout, cached: true });
        }

        // a worker's folder is its pool index, so a run outside the pool could share one
        let worker = rayon::current_thread_index()
            .ok_or_else(|| Error::Deck(format!("{}: run outside the worker pool", deck.name)))?;
        let folder = self.build.join("run").join(format!("worker{}", worker));
        std::fs::create_dir_all(&folder).map_err(|e| Error::io(&folder, e))?;
        let local = folder.join("deck.sp");
        std::fs::write(&local, &deck.text).map_err(|e| Error::io(&local, e))?;

        let stdout = self.ngspice(&folder, &deck_path, deck.runs.len())?;
        self.transients.fetch_add(deck.runs.len(), Ordering::Relaxed);
        self.fresh.fetch_add(1, Ordering::Relaxed);

        std::fs::create_dir_all(&cache_dir).map_err(|e| Error::io(&cache_dir, e))?;
        let partial = cache_dir.join(format!("{}.part{}", hash, worker));
        std::fs::write(&partial, &stdout).map_err(|e| Error::io(&partial, e))?;
        std::fs::rename(&partial, &cached_path).map_err(|e| Error::io(&cached_path, e))?;
        Ok(Output { deck_path, hash, stdout, cached: false })
    }

    fn ngspice(&self, folder: &Path, deck_path: &Path, runs: usize) -> Result<String> {
        let fail = |message: String| Error::Run { deck: deck_path.to_path_buf(), message };
        let mut child = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .map_err(|e| fail(format!("cannot start ngspice: {}", e)))?;

        let stderr = child.stderr.take().unwrap();
        let errors = std::thread::spawn(move || {
            let mut text = String::new();
            for line in BufReader::new(stderr).lines().map_while(|line| line.ok()) {
                text.push_str(&line);
                text.push('\n');
            }
            text
        });

        let mut stdout = String::new();
        let mut last_run = None;
        for line in BufReader::new(child.stdout.take().unwrap()).lines() {
            let line = line.map_err(|e| fail(format!("reading ngspice output: {}", e)))?;
            if let Some(run) = result_run(&line) {
                if last_run != Some(run) {
                    self.advance(1);
                    last_run = Some(run);
                }
            }
            stdout.push_str(&line);
            stdout.push('\n');
        }
        let status = child.wait().map_err(|e| fail(format!("waiting for ngspice: {}", e)))?;
        let stderr = errors.join().map_err(|_| fail("the stderr reader stopped".into()))?;
        stdout.push_str(&stderr);
        if !status.success() {
            let tail: Vec<&str> = stdout.lines().rev().take(8).collect();
            return Err(fail(format!("ngspice exited with {}: {}", status, tail.into_iter().rev().collect::<Vec<_>>().join(" | "))));
        }
        if last_run.map(|run| run + 1) != Some(runs) {
            return Err(fail(format!("ngspice printed results for {} of {} transients", last_run.map_or(0, |r| r + 1), runs)));
        }
        Ok(stdout)
    }

    /// Progress on stderr, one line at every tenth of the points.
    fn advance(&self, points: usize) {
        let mut progress = self.progress.lock().unwrap();
        let before = progress.0 * 10 / progress.1.max(1);
        progress.0 += points;
        let (done, total) = *progress;
        if done * 10 / total.max(1) != before {
            let _ = writeln!(std::io::stderr().lock(), "ogsigma: {} of {} points", done, total);
        }
    }

    pub fn summary(&self, decks: usize, started: Instant, core_before: f64) -> Result<Summary> {
        Ok(Summary {
            decks,
            fresh_decks: self.fresh.load(Ordering::Relaxed),
            transients: self.transients.load(Ordering::Relaxed),
            wall_seconds: started.elapsed().as_secs_f64(),
            core_seconds: children_cpu_seconds()? - core_before,
        })
    }
}

fn result_run(line: &str) -> Option<usize> {
    let mut words = line.split_whitespace();
    if words.next() != Some("ogsigma") {
        return None;
    }
    words.next()?.parse().ok()
}

pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| Error::Kit(format!("cannot run ngspice: {}", e)))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim().to_string())
        .ok_or_else(|| Error::Kit(format!("ngspice -v printed no version: {:?}", text)))
}

fn available_memory() -> Result<u64> {
    let path = Path::new("/proc/meminfo");
    let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
    text.lines()
        .find_map(|line| line.strip_prefix("MemAvailable:"))
        .and_then(|rest| rest.trim().trim_end_matches("kB").trim().parse::<u64>().ok())
        .map(|kib| kib * 1024)
        .ok_or_else(|| Error::Kit("/proc/meminfo has no MemAvailable".into()))
}

/// User and system time of all reaped child processes, from /proc (USER_HZ is 100).
pub fn children_cpu_seconds() -> Result<f64> {
    let path = Path::new("/proc/self/stat");
    let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
    let after_name = text.rsplit_once(')').map(|(_, rest)| rest).unwrap_or("");
    let fields: Vec<&str> = after_name.split_whitespace().collect();
    // cutime and cstime are fields 16 and 17 of the whole line
    let ticks = |index: usize| -> Option<f64> { fields.get(index)?.parse::<f64>().ok() };
    match (ticks(13), ticks(14)) {
        (Some(user), Some(system)) => Ok((user + system) / 100.0),
        _ => Err(Error::Kit("cannot read child times from /proc/self/stat".into())),
    }
}
