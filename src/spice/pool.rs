use std::collections::{HashMap, VecDeque};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::{Arc, Mutex};

use anyhow::{Context, Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};

use crate::spice::ngspice::Session;

/// A kind of job that a worker serves: sent to the worker as JSON, run there on the worker's
/// ngspice session, and answered. Each flow defines its own, so that the core knows none of them.
pub trait Task: Serialize + DeserializeOwned + Send + Sync {
    type Reply: Serialize + DeserializeOwned + Send + std::fmt::Debug;
    /// The name that starts a worker of this kind (`ifcard worker --kind KIND`)
    const KIND: &'static str;
    /// Runs the job; `loaded` is the deck that the session holds from the last job, if any.
    fn work(&self, session: &Session, folder: &Path, loaded: &mut Option<String>) -> Result<Self::Reply>;
}

/// One deck, loaded afresh, and the named vectors of each of its analyses in turn.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Deck {
    pub deck: String,
    pub analyses: Vec<String>,
    pub vectors: Vec<String>,
}

impl Task for Deck {
    type Reply = Vec<Vec<f64>>;
    const KIND: &'static str = "deck";

    fn work(&self, session: &Session, _folder: &Path, loaded: &mut Option<String>) -> Result<Vec<Vec<f64>>> {
        *loaded = None;
        session.load(&self.deck)?;
        let mut out = Vec::new();
        for analysis in &self.analyses {
            let table = session.analyse(analysis)?;
            for vector in &self.vectors {
                out.push(table.column(vector)?);
            }
        }
        Ok(out)
    }
}

#[derive(Debug, Serialize, Deserialize)]
enum Message<R> {
    Status { text: String },
    Done(R),
    Failed { error: String },
}

// WORKER SIDE

/// Serves jobs on standard input until it closes. The deck stays loaded while jobs share it.
pub fn serve<T: Task>(folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make the worker folder {}", folder.display()))?;
    let session = Session::open()?;
    let stdout = Arc::new(Mutex::new(std::io::stdout()));
    let sink = stdout.clone();
    let last_bucket = Mutex::new(-1i64);
    *session.shared.on_status.lock().unwrap() = Some(Box::new(move |text: &str, percent: f64| {
        let bucket = (percent / 10.0) as i64;
        let mut last = last_bucket.lock().unwrap();
        if bucket != *last {
            *last = bucket;
            let line = serde_json::to_string(&Message::<T::Reply>::Status { text: text.to_string() }).unwrap();
            let mut out = sink.lock().unwrap();
            let _ = writeln!(out, "{line}");
            let _ = out.flush();
        }
    }));
    let mut loaded: Option<String> = None;
    let stdin = std::io::stdin();
    for line in stdin.lock().lines() {
        let line = line?;
        let (name, job): (String, T) = serde_json::from_str(&line).context("garbled job")?;
        let outcome = job.work(&session, folder, &mut loaded);
        let log = session.log_lines();
        std::fs::write(folder.join(log_name(&name)), log.join("\n") + "\n")?;
        if session.shared.dead.load(std::sync::atomic::Ordering::SeqCst) {
            // ngspice is unusable now; the pool starts a new worker
            std::process::exit(3);
        }
        let message = match outcome {
            Ok(reply) => Message::Done(reply),
            Err(error) => Message::Failed { error: format!("{error:#}") },
        };
        let text = serde_json::to_string(&message)?;
        let mut out = stdout.lock().unwrap();
        writeln!(out, "{text}")?;
        out.flush()?;
    }
    Ok(())
}

/// The file in a worker's folder that holds ngspice's output of one job.
pub fn log_name(job: &str) -> String {
    format!("{}.log", job.replace(['/', ' '], "_"))
}

/// ngspice's last error line in a job's log, less the notice that it cannot recover, which
/// follows every fatal error and names none.
pub fn last_error(log: &str) -> Option<String> {
    log.lines()
        .map(|line| line.strip_prefix("stderr ").or_else(|| line.strip_prefix("stdout ")).unwrap_or(line).trim())
        .filter(|line| line.to_ascii_lowercase().contains("error") && !line.contains("cannot recover"))
        .last()
        .map(str::to_string)
}

/// Why a worker died, from its exit status and its log of the job.
pub fn death_cause(status: &str, log: &Path) -> String {
    match std::fs::read_to_string(log) {
        Ok(text) => match last_error(&text) {
            Some(error) => format!("{status}; ngspice's last error \"{error}\" in {}", log.display()),
            None => format!("{status}; {} holds no error line", log.display()),
        },
        Err(_) => format!("{status}; it wrote no log of the job ({} is missing)", log.display()),
    }
}

/// Loads a deck unless the session holds it already from the last job.
pub fn keep_loaded(session: &Session, deck: &str, loaded: &mut Option<String>) -> Result<()> {
    if loaded.as_deref() != Some(deck) {
        *loaded = None;
        session.load(deck)?;
        *loaded = Some(deck.to_string());
    }
    Ok(())
}

// POOL SIDE

struct Worker {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
}

pub struct Pool {
    pub exe: PathBuf,
    pub jobs: usize,
    pub runs: PathBuf,
    pub pids: Arc<Mutex<Vec<u32>>>,
    /// every worker death of the pool's runs, with its job and cause
    pub deaths: Arc<Mutex<Vec<String>>>,
    /// the last status line that each worker has sent (ngspice's progress, such as
    /// `tran: 15.9%`), by process id
    pub statuses: Arc<Mutex<HashMap<u32, String>>>,
}

enum Attempt<R> {
    Reply(R),
    Failed(String),
    /// the worker's exit status
    Died(String),
}

impl Pool {
    pub fn new(exe: PathBuf, jobs: usize, runs: PathBuf) -> Pool {
        Pool {
            exe,
            jobs: jobs.max(1),
            runs,
            pids: Arc::new(Mutex::new(Vec::new())),
            deaths: Arc::new(Mutex::new(Vec::new())),
            statuses: Arc::new(Mutex::new(HashMap::new())),
        }
    }

    fn folder(&self, index: usize) -> PathBuf {
        self.runs.join(format!("w{index}"))
    }

    fn start(&self, index: usize, kind: &str) -> Result<Worker> {
        let folder = std::path::absolute(self.folder(index))?;
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot make the worker folder {}", folder.display()))?;
        // BSIM4 writes its parameter check file into the working folder, and the worker reads
        // the kit from there, so PDK_ROOT goes to it absolute
        let mut command = Command::new(&self.exe);
        if let Ok(root) = crate::config::pdk_root() {
            command.env("PDK_ROOT", root);
        }
        let mut child = command
            .arg("worker")
            .arg("--kind")
            .arg(kind)
            .arg("--folder")
            .arg(&folder)
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::inherit())
            .spawn()
            .with_context(|| format!("cannot start worker {}", self.exe.display()))?;
        self.pids.lock().unwrap().push(child.id());
        let input = child.stdin.take().unwrap();
        let output = BufReader::new(child.stdout.take().unwrap());
        Ok(Worker { child, input, output })
    }

    fn attempt<T: Task>(&self, worker: &mut Worker, name: &str, job: &T, bar: &ProgressBar) -> Result<Attempt<T::Reply>> {
        let line = serde_json::to_string(&(name, job))?;
        let exit = |worker: &mut Worker| match worker.child.wait() {
            Ok(status) => status.to_string(),
            Err(error) => format!("exit status unknown ({error})"),
        };
        if writeln!(worker.input, "{line}").and_then(|_| worker.input.flush()).is_err() {
            return Ok(Attempt::Died(exit(worker)));
        }
        loop {
            let mut text = String::new();
            if worker.output.read_line(&mut text)? == 0 {
                return Ok(Attempt::Died(exit(worker)));
            }
            match serde_json::from_str::<Message<T::Reply>>(&text) {
                Ok(Message::Status { text }) => {
                    bar.set_message(format!("{name}: {text}"));
                    self.statuses.lock().unwrap().insert(worker.child.id(), text);
                }
                Ok(Message::Done(reply)) => return Ok(Attempt::Reply(reply)),
                Ok(Message::Failed { error }) => return Ok(Attempt::Failed(error)),
                Err(_) => bail!("worker printed a line that is not a message: {}", text.trim()),
            }
        }
    }

    /// Runs every job once; a worker that dies is replaced and its job tried once more.
    pub fn run<T: Task>(&self, jobs: Vec<(String, T)>) -> Result<Vec<T::Reply>> {
        std::fs::create_dir_all(&self.runs).with_context(|| format!("cannot make the run folder {}", self.runs.display()))?;
        let count = jobs.len();
        let queue: Arc<Mutex<VecDeque<(usize, String, T)>>> =
            Arc::new(Mutex::new(jobs.into_iter().enumerate().map(|(i, (n, j))| (i, n, j)).collect()));
        let results: Arc<Mutex<Vec<Option<T::Reply>>>> = Arc::new(Mutex::new((0..count).map(|_| None).collect()));
        let failures: Arc<Mutex<Vec<String>>> = Arc::new(Mutex::new(Vec::new()));
        let bar = ProgressBar::new(count as u64);
        bar.set_style(ProgressStyle::with_template("{bar:30} {pos}/{len} jobs {msg}").unwrap());
        std::thread::scope(|scope| {
            for index in 0..self.jobs.min(count) {
                let queue = queue.clone();
                let results = results.clone();
                let failures = failures.clone();
                let bar = bar.clone();
                scope.spawn(move || {
                    let mut worker: Option<Worker> = None;
                    loop {
                        if !failures.lock().unwrap().is_empty() {
                            break;
                        }
                        let Some((slot, name, job)) = queue.lock().unwrap().pop_front() else { break };
                        let mut deaths = 0;
                        let log = self.folder(index).join(log_name(&name));
                        loop {
                            // a log left by an earlier run must not be quoted as this job's
                            let _ = std::fs::remove_file(&log);
                            if worker.is_none() {
                                match self.start(index, T::KIND) {
                                    Ok(w) => worker = Some(w),
                                    Err(error) => {
                                        failures.lock().unwrap().push(format!("{name}: {error:#}"));
                                        break;
                                    }
                                }
                            }
                            match self.attempt(worker.as_mut().unwrap(), &name, &job, &bar) {
                                Ok(Attempt::Reply(reply)) => {
                                    results.lock().unwrap()[slot] = Some(reply);
                                    bar.inc(1);
                                    break;
                                }
                                Ok(Attempt::Failed(error)) => {
                                    failures.lock().unwrap().push(format!("job {name} failed: {error}"));
                                    break;
                                }
                                Ok(Attempt::Died(status)) => {
                                    worker = None;
                                    deaths += 1;
                                    let cause = death_cause(&status, &log);
                                    if deaths >= 2 {
                                        self.deaths.lock().unwrap().push(format!("worker w{index} died again running job {name} ({cause}); the job failed"));
                                        failures.lock().unwrap().push(format!("job {name} failed: its worker died twice, the second time with {cause}"));
                                        break;
                                    }
                                    let line = format!("worker w{index} died running job {name} ({cause}); the job is run again on a new worker");
                                    bar.suspend(|| eprintln!("{line}"));
                                    self.deaths.lock().unwrap().push(line);
                                }
                                Err(error) => {
                                    failures.lock().unwrap().push(format!("job {name} failed: {error:#}"));
                                    break;
                                }
                            }
                        }
                    }
                    if let Some(mut w) = worker {
                        drop(w.input);
                        let _ = w.child.wait();
                    }
                });
            }
        });
        bar.finish_and_clear();
        let failures = failures.lock().unwrap();
        if !failures.is_empty() {
            bail!("{}", failures.join("\n"));
        }
        let results = std::mem::take(&mut *results.lock().unwrap());
        results.into_iter().enumerate().map(|(i, r)| r.ok_or_else(|| anyhow!("job {i} gave no result"))).collect()
    }

    /// The summary's lines on worker deaths.
    pub fn death_report(&self) -> Vec<String> {
        let deaths = self.deaths.lock().unwrap();
        if deaths.is_empty() {
            return vec!["No worker died.".to_string()];
        }
        let mut out = vec![format!("{} worker death(s), each job run again once:", deaths.len())];
        out.extend(deaths.iter().map(|d| format!("  {d}")));
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_last_error_of_a_log_is_quoted_without_the_reset_notice() {
        let log = "stdout ******\nstderr Error: unknown subckt x1\nstderr ERROR, .endl not found\nstderr Error: ngspice.dll cannot recover and awaits to be reset or detached\n";
        assert_eq!(last_error(log).as_deref(), Some("ERROR, .endl not found"));
        let reversed = "stderr ERROR, .endl not found\nstderr Error: unknown subckt x1\n";
        assert_eq!(last_error(reversed).as_deref(), Some("Error: unknown subckt x1"));
        assert_eq!(last_error("stdout Circuit: rc\nstdout Doing analysis at TEMP = 25\n"), None);
        assert_eq!(last_error(""), None);
    }

    #[test]
    fn a_run_without_deaths_says_so() {
        let pool = Pool::new(PathBuf::from("ifcard"), 2, PathBuf::from("runs"));
        assert_eq!(pool.death_report(), ["No worker died."]);
    }

    #[test]
    fn a_death_names_its_log_or_its_absence() {
        let folder = std::env::temp_dir().join(format!("ifcard-death-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let log = folder.join(log_name("targets tt_025C_1v80"));
        assert!(log.ends_with("targets_tt_025C_1v80.log"));
        let missing = death_cause("signal: 9 (SIGKILL)", &log);
        assert!(missing.contains("signal: 9") && missing.contains("wrote no log") && missing.contains("targets_tt_025C_1v80.log"), "{missing}");
        std::fs::write(&log, "stderr ERROR, .endl not found\n").unwrap();
        let cause = death_cause("exit status: 3", &log);
        assert!(cause.contains("\"ERROR, .endl not found\" in ") && cause.contains("targets_tt_025C_1v80.log"), "{cause}");
        std::fs::write(&log, "stdout Circuit: rc\n").unwrap();
        assert!(death_cause("exit status: 3", &log).contains("holds no error line"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
