//! `ifcard compare` on the committed full-model records and on a fresh sample, run on copies of
//! the committed fragments and records in a folder of their own; the cases change dfrtp_1 at
//! tt_025C_1v80.

use std::path::{Path, PathBuf};

use ifcard::cells::bench::Flop;
use ifcard::cells::compare::{self, Options};
use ifcard::cells::{index, record};
use ifcard::cells::record::{Record, between_path, read_record, record_path};
use ifcard::cells::constraint::Kind;
use ifcard::cells::liberty::Shipped;
use ifcard::config::{Config, pdk_root};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";
const CORNER: &str = "tt_025C_1v80";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn config() -> Config {
    Config::load(&root().join("ifcard.toml")).unwrap()
}

/// A folder holding a copy of the committed fragments and records of every cell and corner, and a
/// pending list with `rows`.
fn copy(name: &str, rows: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("compare").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    for corner in std::fs::read_dir(root().join("lib")).unwrap() {
        let corner = corner.unwrap().path();
        let into = folder.join("lib").join(corner.file_name().unwrap());
        std::fs::create_dir_all(&into).unwrap();
        for file in std::fs::read_dir(&corner).unwrap() {
            let file = file.unwrap().path();
            std::fs::copy(&file, into.join(file.file_name().unwrap())).unwrap();
        }
    }
    std::fs::write(folder.join("pending"), rows.to_string() + &own_rows()).unwrap();
    folder
}

/// The project's own rows of the committed pending list, which a copy keeps, so that a case
/// changes only the rows that it names.
fn own_rows() -> String {
    let text = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    text.lines().filter(|line| line.starts_with("ifcard:")).map(|line| format!("{line}\n")).collect()
}

/// Compare at the one corner, as the committed run (a named corner), or as the fresh sample
/// (dfrtp_1 at tt_025C_1v80 and dfrbp_2 at tt_125C_1v80).
fn run(folder: &Path, sample: bool) -> Result<(), String> {
    let corners = if sample { Vec::new() } else { vec![CORNER.to_string()] };
    let options = Options { corners, lib: folder.join("lib"), between: folder.join("lib"), pending: folder.join("pending"), sample };
    compare::run(&config(), &options).map_err(|e| format!("{e:#}"))
}

#[test]
fn committed_records_judge_the_committed_fragments() {
    // the copy as committed passes, as the committed run and as a sample
    let folder = copy("as_committed", "");
    run(&folder, false).unwrap();
    run(&folder, true).unwrap();

    // a record missing for a written fragment fails and names the record
    let folder = copy("record_missing", "");
    let record = record_path(&folder.join("lib"), CORNER, CELL);
    std::fs::remove_file(&record).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("full_models.txt"), "{error}");

    // a between record missing, or one whose fitted-card runs loaded the full models, fails
    let folder = copy("between_missing", "");
    std::fs::remove_file(between_path(&folder.join("lib"), CORNER, CELL)).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("between.txt"), "{error}");
    let folder = copy("between_swapped", "");
    let path = between_path(&folder.join("lib"), CORNER, CELL);
    let mut between = record::read_between(&path).unwrap();
    between.fitted_loaded = between.full_loaded.clone();
    std::fs::write(&path, between.render()).unwrap();
    assert!(run(&folder, false).is_err());

    // a table between its index points 3.1 ps from the full models fails, and 2.9 ps passes
    for (apart, passes) in [(3.1e-12, false), (2.9e-12, true)] {
        let folder = copy(&format!("between_{}", (apart * 1e13) as i64), "");
        let path = between_path(&folder.join("lib"), CORNER, CELL);
        let mut between = record::read_between(&path).unwrap();
        let written = written_here(&folder);
        let first = between.full.iter().position(|v| v.request.kind == Kind::Removal).unwrap();
        let request = between.full[first].request;
        let table = index::table_of(Kind::Removal, &written).unwrap().at(request.related, request.constrained).unwrap();
        between.full[first].value = table - apart;
        between.fitted[first].value = table;
        std::fs::write(&path, between.render()).unwrap();
        assert_eq!(run(&folder, false).is_ok(), passes, "{apart:e}");
    }

    // a garbled record fails
    let folder = copy("record_garbled", "");
    let record = record_path(&folder.join("lib"), CORNER, CELL);
    let text = std::fs::read_to_string(&record).unwrap();
    std::fs::write(&record, &text[..text.len() * 2 / 3]).unwrap();
    assert!(run(&folder, false).is_err());

    // a record for a fragment that is not written is reported, and passes where the fragment's
    // pending row stands; without the row the absent fragment fails
    let row = format!("sky130_hd:liberty:{CELL}/{CORNER}/present   removal +3.98 ps against the full models\n");
    let folder = copy("fragment_absent", &row);
    std::fs::remove_file(folder.join("lib").join(CORNER).join(format!("{CELL}.lib"))).unwrap();
    run(&folder, false).unwrap();
    std::fs::write(folder.join("pending"), own_rows()).unwrap();
    assert!(run(&folder, false).is_err());

    // a record whose runs loaded the fitted cards is refused
    let folder = copy("record_on_cards", "");
    let record = record_path(&folder.join("lib"), CORNER, CELL);
    let mut read = read_record(&record).unwrap();
    let kit = read.loaded.iter().position(|l| l.starts_with(".lib")).expect("the record names no .lib");
    read.loaded[kit] = format!(".include cards/{CORNER}/nfet_01v8.spice");
    std::fs::write(&record, read.render()).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("nfet_01v8.spice"), "{error}");
}

/// The constraints that the fragment in a copy holds.
fn written_here(folder: &Path) -> Vec<(ifcard::cells::constraint::Request, f64)> {
    let config = config();
    let shipped = Shipped::open(&pdk_root().unwrap().join(&config.kit).join(&config.liberty.library)).unwrap();
    let scale = shipped.header().unwrap().time.scale;
    let flop = Flop::of(&shipped.cell(CELL).unwrap()).unwrap();
    let text = std::fs::read_to_string(folder.join("lib").join(CORNER).join(format!("{CELL}.lib"))).unwrap();
    index::written(&text, CELL, &flop, scale).unwrap()
}

/// The fresh sample is held to the 3 ps of recovery itself, not to the 1 % of signoff's
/// [[rebuilt]]: a fresh pair 3.1 ps apart fails and one 2.9 ps apart passes, while the committed
/// pair agrees.
#[test]
fn a_fresh_pair_3_1_ps_apart_fails() {
    let config = config();
    let shipped = Shipped::open(&pdk_root().unwrap().join(&config.kit).join(&config.liberty.library)).unwrap();
    let scale = shipped.header().unwrap().time.scale;
    let flop = Flop::of(&shipped.cell(CELL).unwrap()).unwrap();
    let text = std::fs::read_to_string(root().join("lib").join(CORNER).join(format!("{CELL}.lib"))).unwrap();
    let written = index::written(&text, CELL, &flop, scale).unwrap();
    // the committed pair agrees
    let committed = read_record(&record_path(&root().join("lib"), CORNER, CELL)).unwrap();
    let pairs = compare::compare(&written, &committed.values, &compare::Bounds::of(&config)).unwrap();
    assert!(pairs.iter().all(|p| p.passes()));
    // the last recovery point of the record moved to 3.1 ps and to 2.9 ps from the fragment
    let (request, fitted) = *written.iter().rfind(|(r, _)| r.kind == Kind::Recovery).unwrap();
    for (apart, passes) in [(3.1e-12, false), (2.9e-12, true), (-3.1e-12, false), (-2.9e-12, true)] {
        let folder = copy(&format!("fresh_{}", (apart * 1e13) as i64), "");
        let path = record_path(&folder.join("lib"), CORNER, CELL);
        let mut record: Record = read_record(&path).unwrap();
        let value = record.values.iter_mut().find(|v| v.request.kind == request.kind && (v.request.related - request.related).abs() < 1e-15 && (v.request.constrained - request.constrained).abs() < 1e-15).unwrap();
        value.value = fitted - apart;
        std::fs::write(&path, record.render()).unwrap();
        assert_eq!(run(&folder, true).is_ok(), passes, "{apart:e}");
    }
}

/// Every row of every committed full-model record writes the passing end of its search: the
/// value is minus the passing offset for recovery and the passing offset or width otherwise, to
/// the record's printed digits. The failing end lies no more than one resolution step past it
/// towards failing, and a pulse that was not bisected passed at its full swing time.
#[test]
fn every_record_writes_the_passing_end_of_its_search() {
    let config = config();
    let step = config.liberty.resolution_ps;
    let printed = 0.0005;
    let mut records = 0;
    for corner in std::fs::read_dir(root().join("lib")).unwrap() {
        for file in std::fs::read_dir(corner.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            if !path.to_string_lossy().ends_with(".full_models.txt") {
                continue;
            }
            records += 1;
            let record = read_record(&path).unwrap();
            for value in &record.values {
                let (kind, written, pass, fail) = (value.request.kind, value.value * 1e12, value.pass * 1e12, value.fail * 1e12);
                let row = format!("{} {} at {:e} s, {:e} s: value {written} ps, pass {pass} ps, fail {fail} ps", path.display(), value.request.key(), value.request.related, value.request.constrained);
                let expected = if kind == Kind::Recovery { -pass } else { pass };
                assert!((written - expected).abs() <= printed + 1e-9, "{row}");

                // recovery fails at larger offsets, the other kinds at smaller ones
                let past = if kind == Kind::Recovery { fail - pass } else { pass - fail };
                if kind.is_pulse() && !value.pushout {
                    assert!((pass - value.swing * 1e12).abs() <= printed && (fail - pass).abs() <= printed, "{row}");
                } else {
                    assert!(past > 0.0 && past <= step + 2.0 * printed, "{row}");
                }
            }
        }
    }
    assert!(records > 0, "no full-model record under {}", root().join("lib").display());
}
