use std::path::PathBuf;
use std::process::Command;
use std::sync::{Arc, Mutex};
use std::thread;
use std::time::Duration;

use ifcard::spice::pool::{Deck, Pool};

// RC STEP RESPONSE

const STOP: f64 = 5e-3;
const MAXIMUM_STEP: f64 = 10e-9;

// The tiny maximum step stretches the run to a few seconds, so the worker can be killed while
// ngspice is still inside the transient.
fn rc_job() -> Deck {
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
        analyses: vec![format!("tran 1u {STOP} 0 {MAXIMUM_STEP}")],
        vectors: vec!["time".to_string(), "v(out)".to_string()],
    }
}

fn pool(name: &str) -> Pool {
    let runs = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("pool").join(name);
    let _ = std::fs::remove_dir_all(&runs);
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 1, runs)
}

// KILL HELPERS

const POLLS: usize = 400;
const POLL_PERIOD: Duration = Duration::from_millis(25);
const SETTLE: Duration = Duration::from_millis(1500);

fn wait_for_pid(pids: &Arc<Mutex<Vec<u32>>>, count: usize) -> u32 {
    for _ in 0..POLLS {
        if let Some(&pid) = pids.lock().unwrap().get(count - 1) {
            return pid;
        }
        thread::sleep(POLL_PERIOD);
    }
    panic!("worker {count} was not started within {:?}", POLL_PERIOD * POLLS as u32);
}

// The settle time covers the worker opening libngspice and loading the deck. A kill that finds
// the process already gone means the job ended before the kill, which would void the test.
fn kill_worker(pids: &Arc<Mutex<Vec<u32>>>, count: usize) -> u32 {
    let pid = wait_for_pid(pids, count);
    thread::sleep(SETTLE);
    let status = Command::new("kill").arg("-9").arg(pid.to_string()).status().expect("cannot run kill");
    assert!(status.success(), "kill -9 {pid} failed, so worker {count} had already exited");
    pid
}

fn killer(pool: &Pool, deaths: usize) -> thread::JoinHandle<Vec<u32>> {
    let pids = pool.pids.clone();
    thread::spawn(move || (1..=deaths).map(|count| kill_worker(&pids, count)).collect())
}

// TESTS

#[test]
fn killed_worker_is_restarted_and_job_completes() {
    let pool = pool("restart");
    let helper = killer(&pool, 1);

    let replies = pool.run(vec![("rc_step".to_string(), rc_job())]).expect("job failed after one worker death");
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
    let minimum_points = (STOP / MAXIMUM_STEP) as usize;
    assert!(time.len() >= minimum_points, "only {} points, expected at least {minimum_points}", time.len());
    let last_time = *time.last().unwrap();
    assert!((last_time - STOP).abs() < 1e-9, "transient stopped at {last_time}");

    // five time constants
    let expected = 1.0 - (-5.0f64).exp();
    let last = *out.last().unwrap();
    assert!((last - expected).abs() < 1e-4, "v(out) ends at {last}, expected {expected}");
}

#[test]
fn second_death_fails_the_job() {
    let pool = pool("twice");
    let helper = killer(&pool, 2);

    let outcome = pool.run(vec![("rc_twice".to_string(), rc_job())]);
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
