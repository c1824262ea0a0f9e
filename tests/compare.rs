//! `ifcard compare` on the committed full-model records and on a fresh sample, run on copies of
//! the committed fragment and record of dfrtp_1 at tt_025C_1v80 in a folder of their own.

use std::path::{Path, PathBuf};

use ifcard::cells::bench::Flop;
use ifcard::cells::compare::{self, Options, Record, read_record, record_path};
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

/// A folder holding a copy of the committed fragment and record, and a pending list with `rows`.
fn copy(name: &str, rows: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("compare").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("lib").join(CORNER)).unwrap();
    let fragment = format!("{CELL}.lib");
    std::fs::copy(root().join("lib").join(CORNER).join(&fragment), folder.join("lib").join(CORNER).join(&fragment)).unwrap();
    std::fs::copy(record_path(&root().join("lib"), CORNER, CELL), record_path(&folder.join("lib"), CORNER, CELL)).unwrap();
    std::fs::write(folder.join("pending"), rows).unwrap();
    folder
}

/// Compare of the one cell at the one corner, as the committed run (a named corner) or as the
/// fresh sample (whose corner for dfrtp_1 is tt_025C_1v80).
fn run(folder: &Path, sample: bool) -> Result<(), String> {
    let corners = if sample { Vec::new() } else { vec![CORNER.to_string()] };
    let options = Options { corners, lib: folder.join("lib"), pending: folder.join("pending"), sample };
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
    std::fs::write(folder.join("pending"), "").unwrap();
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
    let written = compare::written(&text, CELL, &flop, scale).unwrap();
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
