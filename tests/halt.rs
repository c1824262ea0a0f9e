use std::sync::{Arc, Mutex};
use std::time::Instant;

use ifcard::spice::ngspice::{Session, is_error_line};

/// A watched run that decides early is halted from the calling thread: it logs no error besides
/// ngspice's own notice of the halt, returns within 50 ms of the decision, and the next run
/// starts again from time zero.
#[test]
fn a_trial_halted_early_logs_no_error_and_stops_within_50_ms() {
    let session = Session::open().unwrap();
    let deck = "* halt test\nv1 in 0 pulse(0 1.8 0 10p 10p 1n 2n)\nr1 in out 1k\nc1 out 0 1p\n.end\n";
    session.load(deck).unwrap();
    let _ = session.log_lines();
    for round in 0..3 {
        let decided: Arc<Mutex<Option<Instant>>> = Arc::new(Mutex::new(None));
        let mark = decided.clone();
        let mut time_column = None;
        let watch = Box::new(move |names: &[String], row: &[(f64, f64)]| {
            let column = *time_column.get_or_insert_with(|| names.iter().position(|n| n == "time").expect("no time vector"));
            let done = row[column].0 > 1e-9;
            if done {
                mark.lock().unwrap().get_or_insert_with(Instant::now);
            }
            done
        });
        let (table, halted) = session.analyse_watched("tran 1p 2000n", watch).unwrap();
        let returned = Instant::now();
        let time = table.column("time").unwrap();
        let lag = returned.duration_since(decided.lock().unwrap().expect("the watch never decided"));
        eprintln!("round {round}: {} rows up to {:e} s, returned {lag:?} after the decision", time.len(), time[time.len() - 1]);
        assert!(halted);
        assert_eq!(time[0], 0.0, "the run did not start from time zero");
        assert!(time[time.len() - 1] < 100e-9, "the run went on to {:e} s", time[time.len() - 1]);
        assert!(lag.as_secs_f64() < 0.05, "the halt took {lag:?}");
        let errors: Vec<String> = session.log_lines().into_iter().filter(|l| is_error_line(l) && l.trim() != "stderr tran simulation interrupted").collect();
        assert!(errors.is_empty(), "{errors:?}");
    }
    // a run that nothing decides goes to its stop time
    let (table, halted) = session.analyse_watched("tran 1p 5n", Box::new(|_: &[String], _: &[(f64, f64)]| false)).unwrap();
    assert!(!halted);
    assert!((table.column("time").unwrap().last().unwrap() - 5e-9).abs() < 1e-15);
}
