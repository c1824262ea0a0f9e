use std::collections::HashMap;
use std::path::PathBuf;
use std::process::Command;
use std::sync::Mutex;
use std::thread;
use std::time::Duration;

use ifcard::spice::pool::{Deck, Pool};

// RC STEP RESPONSE

const STOP: f64 = 5e-3;
const MAXIMUM_STEP: f64 = 10e-9;
// an eighth of the points, which stands for a machine eight times as fast
const SHORT_STEP: f64 = 80e-9;

// The tiny maximum step stretches the transient to at least STOP / maximum_step points, over which
// ngspice reports its progress many times; the worker is killed at its first report.
fn rc_job(maximum_step: f64) -> Deck {
    let deck = "\
* rc step for the worker pool
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1u
.save time v(out)
.end
";
    Deck {
        deck: deck.to_string(),
        analyses: vec![format!("tran 1u {STOP} 0 {maximum_step}")],
        vectors: vec!["time".to_string(), "v(out)".to_string()],
    }
}

fn pool(name: &str) -> Pool {
    let runs = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("pool").join(name);
    let _ = std::fs::remove_dir_all(&runs);
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 1, runs)
}

// KILL HELPERS

// Waits are bounded by a count of polls, long enough for a worker to start and load
// libngspice on a loaded machine.
const POLLS: usize = 2000;
const POLL_PERIOD: Duration = Duration::from_millis(5);

fn wait_for<T>(what: &str, mut found: impl FnMut() -> Option<T>) -> T {
    for _ in 0..POLLS {
        if let Some(value) = found() {
            return value;
        }
        thread::sleep(POLL_PERIOD);
    }
    panic!("{what} within {POLLS} polls {POLL_PERIOD:?} apart");
}

// The kill waits for the worker's first progress report of the transient. That report comes a
// few percent into the run, and the rest lasts many polls, so the kill lands inside ngspice's run
// even on a much faster machine. A kill that finds the process already gone means the job ended
// first, which would void the test.
fn kill_worker(pids: &Mutex<Vec<u32>>, statuses: &Mutex<HashMap<u32, String>>, count: usize) -> u32 {
    let pid = wait_for(&format!("no worker {count} was started"), || pids.lock().unwrap().get(count - 1).copied());
    let status = wait_for(&format!("worker {count} (pid {pid}) reported no progress of the transient"), || {
        statuses.lock().unwrap().get(&pid).filter(|text| text.starts_with("tran:")).cloned()
    });
    let killed = Command::new("kill").arg("-9").arg(pid.to_string()).status().expect("cannot run kill");
    assert!(killed.success(), "kill -9 {pid} failed, so worker {count} had exited after reporting '{status}'");
    pid
}

fn killer(pool: &Pool, deaths: usize) -> thread::JoinHandle<Vec<u32>> {
    let (pids, statuses) = (pool.pids.clone(), pool.statuses.clone());
    thread::spawn(move || (1..=deaths).map(|count| kill_worker(&pids, &statuses, count)).collect())
}

// TESTS

fn restart_case(name: &str, maximum_step: f64) {
    let pool = pool(name);
    let helper = killer(&pool, 1);

    let replies = pool.run(vec![("rc_step".to_string(), rc_job(maximum_step))]).expect("job failed after one worker death");
    let killed = helper.join().expect("kill helper failed");

    let pids = pool.pids.lock().unwrap().clone();
    assert_eq!(pids.len(), 2, "expected one restart, pids {pids:?}");
    assert_eq!(pids[0], killed[0]);
    assert_ne!(pids[1], pids[0]);

    // the death is reported with its job, its signal and the log it never wrote
    let deaths = pool.deaths.lock().unwrap().clone();
    assert_eq!(deaths.len(), 1, "{deaths:?}");
    for part in ["worker w0 died running job rc_step", "signal: 9", "rc_step.log", "run again on a new worker"] {
        assert!(deaths[0].contains(part), "no '{part}' in {}", deaths[0]);
    }
    let report = pool.death_report();
    assert!(report[0].starts_with("1 worker death") && report[1].contains("rc_step"), "{report:?}");

    assert_eq!(replies.len(), 1);
    let vectors = &replies[0];
    assert_eq!(vectors.len(), 2);
    let (time, out) = (&vectors[0], &vectors[1]);
    assert_eq!(time.len(), out.len());
    let minimum_points = (STOP / maximum_step) as usize;
    assert!(time.len() >= minimum_points, "only {} points, expected at least {minimum_points}", time.len());
    let last_time = *time.last().unwrap();
    assert!((last_time - STOP).abs() < 1e-9, "transient stopped at {last_time}");

    // five time constants
    let expected = 1.0 - (-5.0f64).exp();
    let last = *out.last().unwrap();
    assert!((last - expected).abs() < 1e-4, "v(out) ends at {last}, expected {expected}");
}

#[test]
fn killed_worker_is_restarted_and_job_completes() {
    restart_case("restart", MAXIMUM_STEP);
}

#[test]
fn killed_worker_of_an_eighth_as_long_job_is_restarted_and_job_completes() {
    restart_case("restart_short", SHORT_STEP);
}

#[test]
fn second_death_fails_the_job() {
    let pool = pool("twice");
    let helper = killer(&pool, 2);

    let outcome = pool.run(vec![("rc_twice".to_string(), rc_job(MAXIMUM_STEP))]);
    helper.join().expect("kill helper failed");

    let error = match outcome {
        Ok(replies) => panic!("job survived two worker deaths: {} replies", replies.len()),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains("rc_twice"), "error does not name the job: {error}");
    assert!(error.contains("died twice") && error.contains("signal: 9"), "unexpected error: {error}");
    assert_eq!(pool.deaths.lock().unwrap().len(), 2);
    assert_eq!(pool.pids.lock().unwrap().len(), 2, "no third worker should be started");
}
