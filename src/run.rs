use sha2::{Digest, Sha256};
use std::io::{BufRead, BufReader, Write};
use std::ops::Range;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Condvar, Mutex};

use crate::deck::{Deck, LOADED_MARK, MIN_RANGE};
use crate::error::{Error, Result};
use crate::kit::hex;

/// Resident memory one ngspice worker may take, for the worker bound.
const WORKER_BYTES: u64 = 1 << 30;

/// Worker slots shared by every runner of a build, so that no more than
/// `size` ngspice sessions run at once in the process. A session runs in
/// the folder of its slot.
pub struct Pool {
    size: usize,
    state: Mutex<PoolState>,
    freed: Condvar,
}

struct PoolState {
    busy: Vec<bool>,
    running: usize,
    bulk: usize,
    most: usize,
    stopped: bool,
}

/// Pools of at least this many slots keep one slot in so many from bulk work.
pub const RESERVE_FROM: usize = 4;

/// A taken worker slot, given back when dropped.
pub struct Slot<'a> {
    pool: &'a Pool,
    pub index: usize,
    bulk: bool,
}

impl Pool {
    /// A pool of `jobs` slots, bounded by the cores and the free memory.
    pub fn new(jobs: Option<usize>) -> Result<Arc<Pool>> {
        let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        let by_memory = (available_memory()? / WORKER_BYTES).max(1) as usize;
        Ok(Pool::sized(jobs.unwrap_or(cores).min(cores).min(by_memory).max(1)))
    }

    pub fn sized(size: usize) -> Arc<Pool> {
        let state = PoolState { busy: vec![false; size.max(1)], running: 0, bulk: 0, most: 0, stopped: false };
        Arc::new(Pool { size: size.max(1), state: Mutex::new(state), freed: Condvar::new() })
    }

    pub fn size(&self) -> usize {
        self.size
    }

    /// Waits for a free slot, the lowest first. Fails once the pool is stopped.
    pub fn take(&self) -> Result<Slot<'_>> {
        self.take_for(false)
    }

    /// As `take`, for bulk work (the long sessions of a Monte Carlo delay
    /// deck) or not. Bulk work leaves a quarter of a pool of RESERVE_FROM or
    /// more to the rest, because search rounds wait for their slowest
    /// session and form a build's longest chain, and a round queued behind
    /// sessions of minutes would stall it.
    /// Slots that bulk work may hold at once: a quarter of a pool of
    /// RESERVE_FROM or more is kept for the rest.
    pub fn bulk_slots(&self) -> usize {
        if self.size >= RESERVE_FROM { self.size - self.size / RESERVE_FROM } else { self.size }
    }

    pub fn take_for(&self, bulk: bool) -> Result<Slot<'_>> {
        let bulk_limit = self.bulk_slots();
        let mut state = self.state.lock().unwrap();
        loop {
            if state.stopped {
                return Err(Error::Stopped);
            }
            let allowed = !bulk || state.bulk < bulk_limit;
            if allowed && let Some(index) = state.busy.iter().position(|busy| !busy) {
                state.busy[index] = true;
                state.running += 1;
                state.bulk += usize::from(bulk);
                state.most = state.most.max(state.running);
                return Ok(Slot { pool: self, index, bulk });
            }
            state = self.freed.wait(state).unwrap();
        }
    }

    /// Refuses every later slot, so that work beside a failed study ends soon.
    pub fn stop(&self) {
        self.state.lock().unwrap().stopped = true;
        self.freed.notify_all();
    }

    /// Most slots taken at once so far.
    pub fn most_running(&self) -> usize {
        self.state.lock().unwrap().most
    }
}

impl Drop for Slot<'_> {
    fn drop(&mut self) {
        let mut state = self.pool.state.lock().unwrap();
        state.busy[self.index] = false;
        state.running -= 1;
        state.bulk -= usize::from(self.bulk);
        // a bulk waiter woken for a slot it may not take would leave it idle
        self.pool.freed.notify_all();
    }
}

pub struct Runner {
    pub build: PathBuf,
    pub jobs: usize,
    pub ngspice_version: String,
    pub model_digest: String,
    pub min_range: usize,
    pool: Arc<Pool>,
}

/// One finished deck: where it was written and what ngspice printed.
#[derive(Debug, Clone)]
pub struct Output {
    pub deck_path: PathBuf,
    pub hash: String,
    pub stdout: String,
    /// what the sessions that ran for this deck now spent; nothing when
    /// all came from the cache
    pub spent: Spent,
    /// what the sessions that made this output spent, now or in the run
    /// that filled the cache; none where a cached part has no such record
    pub made: Option<Spent>,
}

/// Sessions, transients and core time of ngspice runs. What made an output
/// is kept beside it in the cache, so that a record written from the cache
/// still tells them.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Spent {
    pub sessions: usize,
    pub transients: usize,
    /// user and system time of the sessions
    pub core_seconds: f64,
    /// the part of it before each session's first transient, loading the models
    pub load_seconds: f64,
}

impl Spent {
    pub fn add(&mut self, other: &Spent) {
        self.sessions += other.sessions;
        self.transients += other.transients;
        self.core_seconds += other.core_seconds;
        self.load_seconds += other.load_seconds;
    }

    fn text(&self) -> String {
        format!("sessions {}\ntransients {}\ncore_seconds {}\nload_seconds {}\n", self.sessions, self.transients, self.core_seconds, self.load_seconds)
    }

    /// The record as `text` writes it; anything else is an error.
    pub fn parse(text: &str) -> std::result::Result<Spent, String> {
        let mut fields = [None; 4];
        let names = ["sessions", "transients", "core_seconds", "load_seconds"];
        for line in text.lines() {
            let (name, value) = line.split_once(' ').ok_or_else(|| format!("unparsed line {:?}", line))?;
            let at = names.iter().position(|known| *known == name).ok_or_else(|| format!("unknown field {:?}", name))?;
            let value: f64 = value.parse().map_err(|_| format!("{:?} is not a number", value))?;
            if !(value >= 0.0 && value.is_finite()) || fields[at].replace(value).is_some() {
                return Err(format!("{} is negative, not finite or given twice", name));
            }
        }
        let [Some(sessions), Some(transients), Some(core_seconds), Some(load_seconds)] = fields else {
            return Err("a field is missing".into());
        };
        if sessions.fract() != 0.0 || transients.fract() != 0.0 {
            return Err("sessions and transients are counts".into());
        }
        Ok(Spent { sessions: sessions as usize, transients: transients as usize, core_seconds, load_seconds })
    }
}

/// The cost record kept beside a cached output: none where it was never
/// written, an error where it cannot be read.
fn read_spent(output: &Path) -> Result<Option<Spent>> {
    let path = output.with_extension("spent");
    match std::fs::read_to_string(&path) {
        Ok(text) => Spent::parse(&text).map(Some).map_err(|message| Error::Deck(format!("{}: {}", path.display(), message))),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(None),
        Err(error) => Err(Error::io(&path, error)),
    }
}

/// A range of one deck's points or samples, run as one ngspice session.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Piece {
    pub deck: usize,
    pub range: Range<usize>,
}

/// Splits decks into ranges so that every worker has a session, by the
/// weight of each deck's units (the time steps of their transients), never
/// below `min_range` points or samples a range. A deck of fewer than twice
/// the minimum runs whole. One call opens no more pieces than `jobs`,
/// unless it has more decks than that, when each runs whole.
pub fn plan(decks: &[Deck], jobs: usize, min_range: usize) -> Vec<Piece> {
    let jobs = jobs.max(1);
    let weight = |deck: &Deck| deck.units() as f64 * deck.unit_weight();
    let share = decks.iter().map(weight).sum::<f64>() / jobs as f64;

    // most pieces each deck may take
    let mut most = Vec::new();
    for deck in decks {
        let units = deck.units();
        // a Monte Carlo deck spreads over every worker, because a transient's
        // cost differs between arcs by more than its steps show
        let per_piece = match deck.sampled() {
            true => units / jobs,
            false => (share / deck.unit_weight()).ceil() as usize,
        }
        .max(deck.min_range(min_range).max(1));
        most.push((units / per_piece).max(1));
    }

    // one piece each, then the rest to the deck with the most weight a piece
    let mut counts = vec![1; decks.len()];
    let mut left = jobs.saturating_sub(decks.len());
    while left > 0 {
        let load = |index: usize| weight(&decks[index]) / counts[index] as f64;
        let Some(index) = (0..decks.len()).filter(|&index| counts[index] < most[index]).max_by(|&a, &b| load(a).total_cmp(&load(b)).then(b.cmp(&a))) else {
            break;
        };
        counts[index] += 1;
        left -= 1;
    }

    let mut pieces = Vec::new();
    for (index, (deck, count)) in decks.iter().zip(counts).enumerate() {
        let units = deck.units();
        let mut start = 0;
        for part in 0..count {
            let end = start + units / count + usize::from(part < units % count);
            pieces.push(Piece { deck: index, range: start..end });
            start = end;
        }
    }
    pieces
}

/// Ranges must cover a deck in order, each at least `min_range` long unless
/// one range holds the whole deck.
pub fn check_ranges(deck: &Deck, ranges: &[Range<usize>], min_range: usize) -> Result<()> {
    let points = deck.units();
    let min_range = deck.min_range(min_range);
    let whole = ranges.len() == 1 && ranges[0] == (0..points);
    let mut next = 0;
    for range in ranges {
        if range.start != next || range.end <= range.start {
            return Err(Error::Deck(format!("{}: ranges {:?} do not cover its {} points in order", deck.name, ranges, points)));
        }
        if !whole && range.len() < min_range {
            return Err(Error::Deck(format!(
                "{}: range {:?} holds {} transients, fewer than the {} that pay for a model load",
                deck.name,
                range,
                range.len(),
                min_range
            )));
        }
        next = range.end;
    }
    if next != points {
        return Err(Error::Deck(format!("{}: ranges {:?} do not cover its {} points", deck.name, ranges, points)));
    }
    Ok(())
}

struct Session {
    stdout: String,
    core_seconds: f64,
    load_seconds: f64,
    fresh: bool,
    made: Option<Spent>,
}

/// What ngspice printed, with its user and system time in all and up to
/// the loaded mark, none when the mark never came.
pub struct Printed {
    pub stdout: String,
    pub core_seconds: f64,
    pub load_seconds: Option<f64>,
}

/// Transients done in one call, for the progress lines.
struct Progress {
    label: String,
    counts: Mutex<(usize, usize)>,
}

impl Progress {
    /// One line on stderr at every tenth of the transients.
    fn advance(&self, points: usize) {
        let mut counts = self.counts.lock().unwrap();
        let before = counts.0 * 10 / counts.1.max(1);
        counts.0 += points;
        let (done, total) = *counts;
        if done * 10 / total.max(1) != before {
            let _ = writeln!(std::io::stderr().lock(), "ogsigma: {}: {} of {} transients", self.label, done, total);
        }
    }
}

impl Runner {
    /// A runner with a pool of its own.
    pub fn new(build: &Path, jobs: Option<usize>, model_digest: String) -> Result<Runner> {
        Runner::shared(build, &Pool::new(jobs)?, model_digest)
    }

    /// A runner on a pool that other runners share.
    pub fn shared(build: &Path, pool: &Arc<Pool>, model_digest: String) -> Result<Runner> {
        Ok(Runner {
            build: build.to_path_buf(),
            jobs: pool.size(),
            ngspice_version: ngspice_version()?,
            model_digest,
            min_range: MIN_RANGE,
            pool: Arc::clone(pool),
        })
    }

    pub fn pool(&self) -> &Arc<Pool> {
        &self.pool
    }

    pub fn key(&self, deck: &Deck) -> String {
        let mut hasher = Sha256::new();
        hasher.update(deck.text().as_bytes());
        hasher.update(b"\0");
        hasher.update(self.ngspice_version.as_bytes());
        hasher.update(b"\0");
        hasher.update(self.model_digest.as_bytes());
        hex(&hasher.finalize())
    }

    /// Runs every deck over the workers, split by `plan`. Results come back
    /// in the order of the decks.
    pub fn run_all(&self, decks: &[Deck]) -> Result<Vec<Output>> {
        let workers = match !decks.is_empty() && decks.iter().all(Deck::bulk) {
            true => self.pool.bulk_slots(),
            false => self.jobs,
        };
        let pieces = plan(decks, workers, self.min_range);
        let mut splits: Vec<Vec<Range<usize>>> = vec![Vec::new(); decks.len()];
        for piece in pieces {
            splits[piece.deck].push(piece.range);
        }
        self.run_split(decks, &splits)
    }

    /// Runs each deck as the given ranges, one ngspice process with one
    /// thread a range, each in a slot of the pool. A deck whose whole output
    /// is cached runs nothing; any range that fails fails its deck.
    pub fn run_split(&self, decks: &[Deck], splits: &[Vec<Range<usize>>]) -> Result<Vec<Output>> {
        if splits.len() != decks.len() {
            return Err(Error::Deck(format!("{} splits for {} decks", splits.len(), decks.len())));
        }
        for (deck, ranges) in decks.iter().zip(splits) {
            check_ranges(deck, ranges, self.min_range)?;
        }
        let total: usize = decks.iter().map(|deck| deck.units() * deck.transients_per_unit()).sum();
        let label = match decks {
            [] => String::new(),
            [deck] => deck.name.clone(),
            [deck, rest @ ..] => format!("{} and {} more", deck.name, rest.len()),
        };
        let progress = Progress { label, counts: Mutex::new((0, total)) };

        let deck_dir = self.build.join("decks");
        let cache_dir = self.build.join("cache");
        for dir in [&deck_dir, &cache_dir] {
            std::fs::create_dir_all(dir).map_err(|e| Error::io(dir, e))?;
        }
        let mut prepared = Vec::new();
        let mut work = Vec::new();
        for (index, (deck, ranges)) in decks.iter().zip(splits).enumerate() {
            let hash = self.key(deck);
            let deck_path = deck_dir.join(format!("{}.sp", deck.name));
            std::fs::write(&deck_path, deck.text()).map_err(|e| Error::io(&deck_path, e))?;
            let cached = cache_dir.join(format!("{}.out", hash));
            let whole = match std::fs::read_to_string(&cached) {
                Ok(stdout) => Some((stdout, read_spent(&cached)?)),
                Err(_) => None,
            };
            if whole.is_some() {
                progress.advance(deck.units() * deck.transients_per_unit());
            } else {
                work.extend(ranges.iter().map(|range| (index, range.clone())));
            }
            prepared.push((deck_path, hash, whole));
        }

        // threads take ranges in order and each waits for a slot of the pool
        let next = AtomicUsize::new(0);
        let mut sessions: Vec<Option<Result<Session>>> = (0..work.len()).map(|_| None).collect();
        std::thread::scope(|scope| {
            let threads: Vec<_> = (0..work.len().min(self.pool.size()))
                .map(|_| {
                    scope.spawn(|| {
                        let mut done = Vec::new();
                        loop {
                            let number = next.fetch_add(1, Ordering::Relaxed);
                            let Some((index, range)) = work.get(number) else {
                                break;
                            };
                            let (deck_path, hash, _) = &prepared[*index];
                            done.push((number, self.run_range(&decks[*index], deck_path, hash, range.clone(), &progress)));
                        }
                        done
                    })
                })
                .collect();
            for thread in threads {
                for (number, session) in thread.join().expect("a range thread panicked") {
                    sessions[number] = Some(session);
                }
            }
        });

        let mut results = sessions.into_iter().map(|session| session.expect("every range ran"));
        let mut outputs = Vec::new();
        for ((deck, ranges), (deck_path, hash, whole)) in decks.iter().zip(splits).zip(prepared) {
            if let Some((stdout, made)) = whole {
                outputs.push(Output { deck_path, hash, stdout, spent: Spent::default(), made });
                continue;
            }
            let mut output = Output { deck_path, hash, stdout: String::new(), spent: Spent::default(), made: Some(Spent::default()) };
            let mut failure = None;
            for range in ranges {
                match results.next().unwrap() {
                    Ok(session) => {
                        output.stdout.push_str(&session.stdout);
                        if session.fresh {
                            output.spent.add(&Spent { sessions: 1, transients: range.len() * deck.transients_per_unit(), core_seconds: session.core_seconds, load_seconds: session.load_seconds });
                        }
                        output.made = match (output.made, session.made) {
                            (Some(mut made), Some(more)) => {
                                made.add(&more);
                                Some(made)
                            }
                            _ => None,
                        };
                    }
                    Err(error) => {
                        failure.get_or_insert(error);
                    }
                }
            }
            if let Some(error) = failure {
                return Err(error);
            }
            let cached = cache_dir.join(format!("{}.out", output.hash));
            if let Some(made) = &output.made {
                write_atomic(&cached.with_extension("spent"), &made.text(), &deck.name)?;
            }
            write_atomic(&cached, &output.stdout, &deck.name)?;
            outputs.push(output);
        }
        Ok(outputs)
    }

    fn run_range(&self, deck: &Deck, deck_path: &Path, hash: &str, range: Range<usize>, progress: &Progress) -> Result<Session> {
        let cached = self.build.join("cache").join(format!("{}.{}-{}.out", hash, range.start, range.end));
        if let Ok(stdout) = std::fs::read_to_string(&cached) {
            progress.advance(range.len() * deck.transients_per_unit());
            let made = read_spent(&cached)?;
            return Ok(Session { stdout, core_seconds: 0.0, load_seconds: 0.0, fresh: false, made });
        }

        let slot = self.pool.take_for(deck.bulk())?;
        // two processes sharing a build folder each take their own run folders
        let folder = self.build.join("run").join(format!("{}-worker{}", std::process::id(), slot.index));
        std::fs::create_dir_all(&folder).map_err(|e| Error::io(&folder, e))?;
        let local = folder.join("deck.sp");
        std::fs::write(&local, deck.range_text(range.clone())?).map_err(|e| Error::io(&local, e))?;

        let (stdout, core_seconds, load_seconds) = self.ngspice(&folder, deck_path, range.clone(), deck.transients_per_unit(), progress)?;
        std::fs::remove_dir_all(&folder).map_err(|e| Error::io(&folder, e))?;
        drop(slot);
        let made = Spent { sessions: 1, transients: range.len() * deck.transients_per_unit(), core_seconds, load_seconds };
        write_atomic(&cached.with_extension("spent"), &made.text(), &deck.name)?;
        write_atomic(&cached, &stdout, &deck.name)?;
        Ok(Session { stdout, core_seconds, load_seconds, fresh: true, made: Some(made) })
    }

    fn ngspice(&self, folder: &Path, deck_path: &Path, range: Range<usize>, per_unit: usize, progress: &Progress) -> Result<(String, f64, f64)> {
        let fail = |message: String| Error::Run { deck: deck_path.to_path_buf(), message: format!("range {:?}: {}", range, message) };
        let mut seen: Vec<usize> = Vec::new();
        let printed = session(folder, |line| {
            if let Some(run) = result_run(line) {
                if seen.last() != Some(&run) {
                    progress.advance(per_unit);
                    seen.push(run);
                }
            }
        })
        .map_err(fail)?;
        let Some(load_seconds) = printed.load_seconds else {
            return Err(fail(format!("ngspice never printed {}, so its model load is not known", LOADED_MARK)));
        };
        if !seen.iter().copied().eq(range.clone()) {
            return Err(fail(format!("ngspice printed results for transients {:?}", seen)));
        }
        Ok((printed.stdout, printed.core_seconds, load_seconds))
    }
}

/// Runs `deck.sp` in a folder as one ngspice process with one thread, and
/// returns what it printed, stderr last, with the user and system time it
/// used in all and by the loaded mark. Each stdout line passes through
/// `each_line` as it comes.
pub fn session(folder: &Path, mut each_line: impl FnMut(&str)) -> std::result::Result<Printed, String> {
    let mut child = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .map_err(|e| format!("cannot start ngspice: {}", e))?;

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
    let mut reading = Ok(());
    let mut load_seconds = None;
    for line in BufReader::new(child.stdout.take().unwrap()).lines() {
        match line {
            Ok(line) => {
                if load_seconds.is_none() && line.trim() == LOADED_MARK {
                    match process_seconds(child.id()) {
                        Ok(seconds) => load_seconds = Some(seconds),
                        Err(error) => {
                            reading = Err(format!("reading the core time of ngspice at its loaded mark: {}", error));
                            let _ = child.kill();
                            break;
                        }
                    }
                }
                each_line(&line);
                stdout.push_str(&line);
                stdout.push('\n');
            }
            Err(error) => {
                reading = Err(format!("reading ngspice output: {}", error));
                let _ = child.kill();
                break;
            }
        }
    }
    let (exit, core_seconds) = reap(&child).map_err(|e| format!("waiting for ngspice: {}", e))?;
    let stderr = errors.join().map_err(|_| "the stderr reader stopped".to_string())?;
    reading?;
    stdout.push_str(&stderr);
    if exit != Some(0) {
        let tail: Vec<&str> = stdout.lines().rev().take(8).collect();
        let status = exit.map_or("a signal".to_string(), |code| format!("exit status {}", code));
        return Err(format!("ngspice ended with {}: {}", status, tail.into_iter().rev().collect::<Vec<_>>().join(" | ")));
    }
    Ok(Printed { stdout, core_seconds, load_seconds })
}

/// User and system time of a running process, from /proc.
fn process_seconds(pid: u32) -> std::result::Result<f64, String> {
    let path = format!("/proc/{}/stat", pid);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {}", path, e))?;
    // the command name may hold spaces, so fields count from its closing parenthesis
    let rest = text.rfind(')').map(|end| &text[end + 1..]).ok_or_else(|| format!("{}: no command name", path))?;
    let fields: Vec<&str> = rest.split_whitespace().collect();
    let ticks = |field: usize| fields.get(field).and_then(|word| word.parse::<u64>().ok()).ok_or_else(|| format!("{}: no field {}", path, field + 3));
    let (user, system) = (ticks(11)?, ticks(12)?);
    // SAFETY: sysconf reads a constant of the system
    let per_second = unsafe { libc::sysconf(libc::_SC_CLK_TCK) };
    if per_second <= 0 {
        return Err("sysconf gives no clock tick".into());
    }
    Ok((user + system) as f64 / per_second as f64)
}

fn write_atomic(path: &Path, text: &str, deck: &str) -> Result<()> {
    // threads of one process write beside each other, so the partial name counts too
    static WRITES: AtomicUsize = AtomicUsize::new(0);
    let partial = path.with_extension(format!("part.{}.{}", std::process::id(), WRITES.fetch_add(1, Ordering::Relaxed)));
    std::fs::write(&partial, text).map_err(|e| Error::io(&partial, e))?;
    std::fs::rename(&partial, path).map_err(|e| Error::Deck(format!("{}: caching {}: {}", deck, path.display(), e)))
}

/// Waits for a child and returns its exit code (none after a signal) and
/// the user and system time it used.
fn reap(child: &Child) -> std::io::Result<(Option<i32>, f64)> {
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data, and wait4 writes only into the two locals
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let pid = unsafe { libc::wait4(child.id() as libc::pid_t, &mut status, 0, &mut usage) };
        if pid >= 0 {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    let exit = libc::WIFEXITED(status).then(|| libc::WEXITSTATUS(status));
    Ok((exit, seconds(usage.ru_utime) + seconds(usage.ru_stime)))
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::{Run, MIN_SAMPLE_RANGE};

    fn deck(points: usize) -> Deck {
        let runs = (0..points)
            .map(|_| Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-15, probes: Vec::new(), checks: Vec::new() })
            .collect();
        Deck::bare("test", runs)
    }

    fn ranges(pieces: &[Piece], index: usize) -> Vec<Range<usize>> {
        pieces.iter().filter(|piece| piece.deck == index).map(|piece| piece.range.clone()).collect()
    }

    #[test]
    fn plan_fills_the_workers_and_keeps_the_minimum() {
        let decks = [deck(49), deck(49), deck(12)];
        // 110 points on 8 workers: 14 a worker, so 3 ranges of each 49-point deck
        let pieces = plan(&decks, 8, 12);
        assert_eq!(ranges(&pieces, 0), [0..17, 17..33, 33..49]);
        assert_eq!(ranges(&pieces, 2), [0..12]);
        for piece in &pieces {
            assert!(piece.range.len() >= 12 || piece.range.len() == decks[piece.deck].units());
        }
        // two workers: every deck whole
        let pieces = plan(&decks, 2, 12);
        assert_eq!(pieces.len(), 3);
        // many workers never go below the minimum
        let pieces = plan(&decks, 64, 12);
        assert_eq!(ranges(&pieces, 0), [0..13, 13..25, 25..37, 37..49]);
        // a deck just under twice the minimum stays whole
        assert_eq!(ranges(&plan(&[deck(23)], 8, 12), 0), [0..23]);
        assert_eq!(ranges(&plan(&[deck(24)], 8, 12), 0), [0..12, 12..24]);
    }

    #[test]
    fn monte_carlo_decks_spread_over_every_worker() {
        let sampled = |count| Deck::bare_sampled("mc", vec![Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-12, probes: Vec::new(), checks: Vec::new() }; 25], 1, count);
        let decks = [sampled(400), sampled(400)];
        // the two decks share the 7 workers
        let pieces = plan(&decks, 7, 25);
        assert_eq!(ranges(&pieces, 0).len(), 4);
        assert_eq!(ranges(&pieces, 1).len(), 3);
        assert_eq!(ranges(&pieces, 1)[0], 0..134);
        assert_eq!(ranges(&plan(&decks[..1], 7, 25), 0).len(), 7);
        assert_eq!(ranges(&plan(&decks[..1], 7, 25), 0)[0], 0..58);
        // never below the samples' own minimum, never more pieces than workers,
        // and whole when too short to split
        let many = plan(&decks, 64, 25);
        assert!(many.len() <= 64 && many.iter().all(|piece| piece.range.len() >= MIN_SAMPLE_RANGE), "{:?}", many);
        assert_eq!(ranges(&plan(&[sampled(19)], 8, 25), 0), [0..19]);
        assert_eq!(ranges(&plan(&[sampled(20)], 8, 25), 0), [0..10, 10..20]);
        // a runner below its default minimum keeps its own
        assert_eq!(ranges(&plan(&[sampled(20)], 8, 2), 0).len(), 8);
    }

    #[test]
    fn monte_carlo_decks_share_workers_by_the_weight_of_their_samples() {
        let run = Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-12, probes: Vec::new(), checks: Vec::new() };
        // equal sample counts, one deck's transients three times as long
        let light = Deck::sampled_body("light", "tran 1p 1000p 0 2p\n", vec![run.clone()], 100).unwrap();
        let heavy = Deck::sampled_body("heavy", "tran 1p 3000p 0 2p\n", vec![run], 100).unwrap();
        for (decks, heavy_at) in [([light.clone(), heavy.clone()], 1), ([heavy, light], 0)] {
            let pieces = plan(&decks, 8, MIN_RANGE);
            assert_eq!(ranges(&pieces, heavy_at).len(), 6, "{:?}", pieces);
            assert_eq!(ranges(&pieces, 1 - heavy_at).len(), 2, "{:?}", pieces);
        }
    }

    #[test]
    fn a_round_of_3_searches_on_8_workers_opens_at_most_3_sessions() {
        let blocks = vec!["* step\n".to_string(); 3];
        let steps = Deck::blocks("round".into(), crate::deck::SWEEP_MARK, blocks.clone(), 3, false).unwrap();
        let samples = Deck::blocks("round".into(), crate::deck::SWEEP_MARK, blocks, 3, true).unwrap();
        for min_range in [1, MIN_RANGE] {
            assert!(plan(std::slice::from_ref(&steps), 8, min_range).len() <= 3);
            assert!(plan(std::slice::from_ref(&samples), 8, min_range).len() <= 3);
        }
    }

    #[test]
    fn a_sampled_round_of_two_decks_opens_no_more_sessions_than_workers() {
        let blocks = vec!["* sample\n".to_string(); 400];
        let constraint = Deck::blocks("round.constraint".into(), crate::deck::SWEEP_MARK, blocks.clone(), 800, true).unwrap();
        let pulse = Deck::blocks("round.pulse".into(), crate::deck::SWEEP_MARK, blocks, 400, true).unwrap();
        let decks = [constraint, pulse];
        let pieces = plan(&decks, 8, MIN_RANGE);
        assert!(pieces.len() <= 8, "{:?}", pieces);
        assert!(!ranges(&pieces, 0).is_empty() && !ranges(&pieces, 1).is_empty());
        for index in 0..2 {
            assert!(check_ranges(&decks[index], &ranges(&pieces, index), MIN_RANGE).is_ok());
        }
        // more decks than workers: each runs whole
        let many: Vec<Deck> = (0..5).map(|_| decks[1].clone()).collect();
        assert_eq!(plan(&many, 3, MIN_RANGE).len(), 5);
    }

    #[test]
    fn bulk_work_leaves_a_slot_of_four_or_more_to_the_rest() {
        let pool = Pool::sized(4);
        assert_eq!(pool.bulk_slots(), 3);
        let held: Vec<Slot> = (0..3).map(|_| pool.take_for(true).unwrap()).collect();
        // a fourth bulk session waits while a round session takes the last slot
        std::thread::scope(|scope| {
            let waiting = scope.spawn(|| pool.take_for(true).map(|slot| slot.index));
            std::thread::sleep(std::time::Duration::from_millis(20));
            let round = pool.take_for(false).unwrap();
            assert_eq!(round.index, 3);
            assert!(!waiting.is_finished());
            drop(held);
            assert!(waiting.join().unwrap().is_ok());
        });
        assert_eq!(Pool::sized(8).bulk_slots(), 6);
        assert_eq!(Pool::sized(7).bulk_slots(), 6);
        // three slots or fewer are all bulk's
        let small = Pool::sized(3);
        assert_eq!(small.bulk_slots(), 3);
        let all: Vec<Slot> = (0..3).map(|_| small.take_for(true).unwrap()).collect();
        assert_eq!(all.len(), 3);
        assert_eq!(Pool::sized(1).bulk_slots(), 1);
    }

    #[test]
    fn pool_never_runs_more_than_its_slots() {
        let pool = Pool::sized(2);
        let running = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        let held = Mutex::new(std::collections::BTreeSet::new());
        std::thread::scope(|scope| {
            for _ in 0..6 {
                scope.spawn(|| {
                    for _ in 0..5 {
                        let slot = pool.take().unwrap();
                        let now = running.fetch_add(1, Ordering::SeqCst) + 1;
                        most.fetch_max(now, Ordering::SeqCst);
                        assert!(slot.index < 2);
                        assert!(held.lock().unwrap().insert(slot.index), "slot {} taken twice", slot.index);
                        std::thread::sleep(std::time::Duration::from_millis(2));
                        held.lock().unwrap().remove(&slot.index);
                        running.fetch_sub(1, Ordering::SeqCst);
                    }
                });
            }
        });
        assert!(most.load(Ordering::SeqCst) <= 2);
        assert_eq!(pool.most_running(), 2);
        pool.stop();
        assert!(pool.take().is_err());
    }

    #[test]
    fn two_runners_on_a_pool_of_2_keep_to_its_slots_and_their_folders() {
        let folder = scratch("shared");
        let pool = Pool::sized(2);
        let mut first = Runner::shared(&folder, &pool, "first".into()).unwrap();
        let mut second = Runner::shared(&folder, &pool, "second".into()).unwrap();
        first.min_range = 2;
        second.min_range = 2;
        let deck = rc_deck(8, None);
        let splits = [vec![0..2, 2..4, 4..6, 6..8]];
        let (a, b) = std::thread::scope(|scope| {
            let a = scope.spawn(|| first.run_split(std::slice::from_ref(&deck), &splits));
            let b = scope.spawn(|| second.run_split(std::slice::from_ref(&deck), &splits));
            (a.join().unwrap().unwrap().remove(0), b.join().unwrap().unwrap().remove(0))
        });
        assert_eq!((a.spent.sessions, b.spent.sessions), (4, 4));
        assert!(pool.most_running() <= 2);
        let workers: Vec<String> = std::fs::read_dir(folder.join("run"))
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
            .collect();
        // a finished session leaves no run folder behind
        assert!(workers.is_empty(), "{:?}", workers);
        let values = |stdout: &str| stdout.lines().filter(|line| line.starts_with("ogsigma ")).map(String::from).collect::<Vec<_>>();
        assert_eq!(values(&a.stdout), values(&b.stdout));
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_session_reports_its_model_load_apart() {
        let folder = scratch("load");
        let runner = Runner::new(&folder, Some(1), "test".into()).unwrap();
        // an unused subcircuit of many lines takes a few clock ticks to read, as models would
        let mut deck = rc_deck(3, None);
        let unused: String = (0..20000).map(|i| format!("r{i} x n{i} 1k\n")).collect();
        deck.edit_head(".control\n", &format!(".subckt unused x\n{}.ends\n.control\n", unused));
        let output = runner.run_split(std::slice::from_ref(&deck), &[vec![0..3]]).unwrap().remove(0);
        assert!(output.spent.load_seconds > 0.0 && output.spent.load_seconds < output.spent.core_seconds, "{:?}", output);
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_session_without_the_loaded_mark_fails() {
        let folder = scratch("unmarked");
        let runner = Runner::new(&folder, Some(1), "test".into()).unwrap();
        let mut deck = rc_deck(2, None);
        deck.edit_head(&format!("echo \"{}\"\n", LOADED_MARK), "");
        let error = runner.run_split(std::slice::from_ref(&deck), &[vec![0..2]]).unwrap_err().to_string();
        assert!(error.contains("rc.sp") && error.contains(LOADED_MARK), "{}", error);
        let _ = std::fs::remove_dir_all(&folder);
    }

    // an RC step, one point a time constant; the point named `silent` prints nothing
    fn rc_deck(points: usize, silent: Option<usize>) -> Deck {
        let head = "* rc steps\nr1 a b 1k\nc1 b 0 1p\nva a 0 pwl(0 0 10p 1)\n.control\necho \"ogsigma-loaded\"\nset num_threads=1\n";
        let texts = (0..points)
            .map(|point| {
                let echo = if Some(point) == silent { String::new() } else { format!("echo \"ogsigma {point} 0 v $&v\"\n") };
                format!("alter r1 {}k\ntran 1p 2n\nmeas tran v find v(b) at=1n\n{}destroy all\n", point + 1, echo)
            })
            .collect();
        let runs = (0..points)
            .map(|_| Run { index_1: 0, index_2: 0, transition: 1e-11, load: 1e-12, probes: Vec::new(), checks: Vec::new() })
            .collect();
        Deck::from_points("rc", head, texts, "quit\n.endc\n.end\n", runs)
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ogsigma-run-{}-{}", name, std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn failed_range_fails_its_deck() {
        let folder = scratch("failed");
        let mut runner = Runner::new(&folder, Some(2), "test".into()).unwrap();
        runner.min_range = 2;
        let deck = rc_deck(4, Some(3));
        let error = runner.run_split(std::slice::from_ref(&deck), &[vec![0..2, 2..4]]).unwrap_err().to_string();
        assert!(error.contains("range 2..4"), "{}", error);
        // the good range is kept for a resumed run, the deck's output is not
        let mut cache: Vec<String> = std::fs::read_dir(folder.join("cache"))
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
            .collect();
        cache.sort_by_key(|name| name.ends_with(".spent"));
        assert_eq!(cache.len(), 2, "{:?}", cache);
        assert!(cache[0].ends_with(".0-2.out") && cache[1].ends_with(".0-2.spent"), "{:?}", cache);
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn split_and_whole_print_the_same_and_cost_is_counted() {
        let folder = scratch("split");
        let mut runner = Runner::new(&folder, Some(2), "test".into()).unwrap();
        runner.min_range = 2;
        let deck = rc_deck(4, None);
        let split = runner.run_split(std::slice::from_ref(&deck), &[vec![0..2, 2..4]]).unwrap().remove(0);
        assert_eq!((split.spent.sessions, split.spent.transients), (2, 4));
        assert!(split.spent.core_seconds > 0.0);
        let values = |stdout: &str| stdout.lines().filter(|line| line.starts_with("ogsigma ")).map(String::from).collect::<Vec<_>>();
        assert_eq!(values(&split.stdout).len(), 4);
        // the whole deck now comes from the cache
        let again = runner.run_split(std::slice::from_ref(&deck), &[vec![0..4]]).unwrap().remove(0);
        assert_eq!(again.spent, Spent::default());
        assert_eq!(values(&again.stdout), values(&split.stdout));
        // the cost of the run that made it comes with it
        let made = split.made.expect("a fresh run records its cost");
        assert_eq!(made, split.spent);
        assert_eq!(again.made, Some(made));
        // a cached output without its record has no cost, and a garbled record fails
        let record = folder.join("cache").join(format!("{}.spent", split.hash));
        std::fs::remove_file(&record).unwrap();
        assert_eq!(runner.run_split(std::slice::from_ref(&deck), &[vec![0..4]]).unwrap().remove(0).made, None);
        std::fs::write(&record, "sessions 2\ntransients four\n").unwrap();
        assert!(runner.run_split(std::slice::from_ref(&deck), &[vec![0..4]]).is_err());
        let _ = std::fs::remove_dir_all(&folder);
        let whole = Runner::new(&scratch("whole"), Some(1), "test".into()).unwrap().run_split(std::slice::from_ref(&deck), &[vec![0..4]]).unwrap().remove(0);
        assert_eq!(values(&whole.stdout), values(&split.stdout));
        let _ = std::fs::remove_dir_all(scratch("whole"));
    }

    #[test]
    fn a_cost_record_reads_back_and_a_garbled_one_fails() {
        let spent = Spent { sessions: 3, transients: 120, core_seconds: 14.25, load_seconds: 10.5 };
        assert_eq!(Spent::parse(&spent.text()), Ok(spent));
        for text in [
            "",
            "sessions 3\ntransients 120\ncore_seconds 14.25\n",
            "sessions 3\ntransients 120\ncore_seconds 14.25\nload_seconds 10.5\nload_seconds 1\n",
            "sessions 3\ntransients 120\ncore_seconds -1\nload_seconds 10.5\n",
            "sessions 2.5\ntransients 120\ncore_seconds 14.25\nload_seconds 10.5\n",
            "sessions 3\ntransients 120\ncore_seconds 14.25\nload_seconds 10.5\nwall 9\n",
            "sessions 3 transients 120\n",
        ] {
            assert!(Spent::parse(text).is_err(), "{:?}", text);
        }
    }

    #[test]
    fn ranges_below_the_minimum_or_out_of_order_are_refused() {
        let deck = deck(24);
        assert!(check_ranges(&deck, &[0..12, 12..24], 12).is_ok());
        assert!(check_ranges(&deck, &[0..24], 12).is_ok());
        let short = check_ranges(&deck, &[0..13, 13..24], 12).unwrap_err().to_string();
        assert!(short.contains("fewer than the 12"), "{}", short);
        assert!(check_ranges(&deck, &[0..12, 13..24], 12).is_err());
        assert!(check_ranges(&deck, &[12..24, 0..12], 12).is_err());
        assert!(check_ranges(&deck, &[0..12], 12).is_err());
        assert!(check_ranges(&deck, &[], 12).is_err());
        // a deck shorter than the minimum still runs whole
        assert!(check_ranges(&self::deck(5), &[0..5], 12).is_ok());
    }
}
