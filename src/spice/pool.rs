use std::collections::VecDeque;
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
    std::fs::create_dir_all(folder)?;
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
        let log_name = name.replace(['/', ' '], "_");
        std::fs::write(folder.join(format!("{log_name}.log")), log.join("\n") + "\n")?;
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
}

enum Attempt<R> {
    Reply(R),
    Failed(String),
    Died,
}

impl Pool {
    pub fn new(exe: PathBuf, jobs: usize, runs: PathBuf) -> Pool {
        Pool { exe, jobs: jobs.max(1), runs, pids: Arc::new(Mutex::new(Vec::new())) }
    }

    fn start(&self, index: usize, kind: &str) -> Result<Worker> {
        let folder = std::path::absolute(self.runs.join(format!("w{index}")))?;
        std::fs::create_dir_all(&folder)?;
        // BSIM4 writes its parameter check file into the working folder
        let mut child = Command::new(&self.exe)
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

    fn attempt<T: Task>(worker: &mut Worker, name: &str, job: &T, bar: &ProgressBar) -> Result<Attempt<T::Reply>> {
        let line = serde_json::to_string(&(name, job))?;
        if writeln!(worker.input, "{line}").and_then(|_| worker.input.flush()).is_err() {
            return Ok(Attempt::Died);
        }
        loop {
            let mut text = String::new();
            if worker.output.read_line(&mut text)? == 0 {
                let _ = worker.child.wait();
                return Ok(Attempt::Died);
            }
            match serde_json::from_str::<Message<T::Reply>>(&text) {
                Ok(Message::Status { text }) => bar.set_message(format!("{name}: {text}")),
                Ok(Message::Done(reply)) => return Ok(Attempt::Reply(reply)),
                Ok(Message::Failed { error }) => return Ok(Attempt::Failed(error)),
                Err(_) => bail!("worker printed a line that is not a message: {}", text.trim()),
            }
        }
    }

    /// Runs every job once; a worker that dies is replaced and its job tried once more.
    pub fn run<T: Task>(&self, jobs: Vec<(String, T)>) -> Result<Vec<T::Reply>> {
        std::fs::create_dir_all(&self.runs)?;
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
                        loop {
                            if worker.is_none() {
                                match self.start(index, T::KIND) {
                                    Ok(w) => worker = Some(w),
                                    Err(error) => {
                                        failures.lock().unwrap().push(format!("{name}: {error:#}"));
                                        break;
                                    }
                                }
                            }
                            match Pool::attempt(worker.as_mut().unwrap(), &name, &job, &bar) {
                                Ok(Attempt::Reply(reply)) => {
                                    results.lock().unwrap()[slot] = Some(reply);
                                    bar.inc(1);
                                    break;
                                }
                                Ok(Attempt::Failed(error)) => {
                                    failures.lock().unwrap().push(format!("job {name} failed: {error}"));
                                    break;
                                }
                                Ok(Attempt::Died) => {
                                    worker = None;
                                    deaths += 1;
                                    if deaths >= 2 {
                                        failures.lock().unwrap().push(format!("job {name} failed: its worker died twice"));
                                        break;
                                    }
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
}
