//! `ifcard compare` on the committed full-model records and on a fresh sample, run on copies of
//! the committed fragments and records in a folder of their own; the cases change dfrtp_1 at
//! tt_025C_1v80.

use std::path::{Path, PathBuf};

use ifcard::cells::bench::Flop;
use ifcard::cells::characterise;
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

/// The configuration, with every cell's netlist extracted once: the digests that compare checks
/// include the netlist, which a clean clone does not hold until an extraction has run.
fn config() -> Config {
    static EXTRACTED: std::sync::OnceLock<()> = std::sync::OnceLock::new();
    let config = Config::load(&root().join("ifcard.toml")).unwrap();
    EXTRACTED.get_or_init(|| {
        for cell in &config.liberty.cells {
            characterise::extract(&config, cell).unwrap();
        }
    });
    config
}

/// A folder holding a copy of the committed fragments, records and sample views of every cell and
/// corner, and a pending list with `rows`.
fn copy(name: &str, rows: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("compare").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    copy_tree(&root().join("lib"), &folder.join("lib"));
    std::fs::write(folder.join("pending"), rows.to_string() + &own_rows()).unwrap();
    folder
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let into = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_tree(&path, &into);
        } else {
            std::fs::copy(&path, into).unwrap();
        }
    }
}

/// The configuration with the copy's library folder as the committed one, so that a sample run
/// holds the copy's views to themselves, and with another card folder where given.
fn config_for(folder: &Path, cards: Option<&Path>) -> Config {
    let mut config = config();
    config.liberty.out = folder.join("lib");
    if let Some(cards) = cards {
        config.cards = cards.to_path_buf();
    }
    config
}

/// The view of the sample pair in a copy, and the fragment or record it is cut from.
fn view(folder: &Path, name: &str) -> PathBuf {
    folder.join("lib").join("sample").join(CORNER).join(name)
}

/// A constraint table's entry in a fragment's text moved by `delta` ns: the group's `index`-th
/// values row (0 is the first related transition) and its first column. The number is replaced
/// where it stands, so nothing else of the text changes.
fn nudge(text: &str, timing_type: &str, index: usize, delta: f64) -> String {
    let group = text.find(&format!("timing_type : \"{timing_type}\";")).unwrap_or_else(|| panic!("no {timing_type} group"));
    let values = group + text[group..].find("values (\"").unwrap() + "values (\"".len();
    let mut at = values;
    for _ in 0..index {
        at += text[at..].find(", \\\n").unwrap() + 3;
        at += text[at..].find('"').unwrap() + 1;
    }
    let end = at + text[at..].find([',', '"']).unwrap();
    let number: f64 = text[at..end].trim().parse().unwrap();
    format!("{}{}{}", &text[..at], number + delta, &text[end..])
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
    run_with(&config_for(folder, None), folder, sample)
}

fn run_with(config: &Config, folder: &Path, sample: bool) -> Result<(), String> {
    let corners = if sample { Vec::new() } else { vec![CORNER.to_string()] };
    let options = Options { corners, lib: folder.join("lib"), between: folder.join("lib"), pending: folder.join("pending"), sample };
    compare::run(config, &options).map_err(|e| format!("{e:#}"))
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
        std::fs::write(&path, with_digests(&path, between.render())).unwrap();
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
    // the fragment's sample view, which make lib leaves out with it, fails while it stands
    assert!(run(&folder, false).unwrap_err().contains("a view of a fragment that is left out"));
    std::fs::remove_file(view(&folder, &format!("{CELL}.lib"))).unwrap();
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

/// A record's new text with the digest lines of the file it replaces, so that a case changes only
/// what it names.
fn with_digests(path: &Path, text: String) -> String {
    let lines = record::digest::read(&std::fs::read_to_string(path).unwrap()).unwrap().lines();
    record::noted(&text, &lines)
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
    // the last sampled recovery point of the record view moved to 3.1 ps and to 2.9 ps from the
    // fragment; the copy is its own committed sample, so only the bound judges it
    let (request, fitted) = *written.iter().rfind(|(r, _)| r.kind == Kind::Recovery && config.liberty.sample_related.iter().any(|ns| (r.related - ns * 1e-9).abs() < 1e-15)).unwrap();
    for (apart, passes) in [(3.1e-12, false), (2.9e-12, true), (-3.1e-12, false), (-2.9e-12, true)] {
        let folder = copy(&format!("fresh_{}", (apart * 1e13) as i64), "");
        let path = record_path(&folder.join("lib").join("sample"), CORNER, CELL);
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

/// The committed views tie to the fragment and record they were cut from, entry for entry as
/// written, and a fresh view to the committed one within one resolution step.
#[test]
fn sample_views_tie_to_their_fragment_and_to_the_committed_views() {
    let fragment = |folder: &Path| folder.join("lib").join(CORNER).join(format!("{CELL}.lib"));
    let read = |path: &Path| std::fs::read_to_string(path).unwrap();

    // one entry of a sampled row changed by 0.01 ps in the fragment fails, and in the view too
    let folder = copy("tie_fragment", "");
    std::fs::write(fragment(&folder), nudge(&read(&fragment(&folder)), "recovery_rising", 0, 1e-5)).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("recovery_rising") && error.contains("in the view"), "{error}");
    let folder = copy("tie_view", "");
    let path = view(&folder, &format!("{CELL}.lib"));
    std::fs::write(&path, nudge(&read(&path), "recovery_rising", 0, 1e-5)).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("recovery_rising") && error.contains("in the view"), "{error}");

    // a sampled row missing from the fragment fails
    let folder = copy("tie_row_missing", "");
    let text = read(&fragment(&folder));
    let group = text.find("timing_type : \"removal_rising\";").unwrap();
    let index = group + text[group..].find("index_1 (\"").unwrap();
    let line_end = index + text[index..].find('\n').unwrap();
    let moved = text[index..line_end].replacen(", 0.5,", ", 0.51,", 1);
    assert_ne!(moved, text[index..line_end]);
    std::fs::write(fragment(&folder), format!("{}{moved}{}", &text[..index], &text[line_end..])).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("no row at related transition 0.5"), "{error}");

    // a record view entry changed fails against its record
    let folder = copy("tie_record_view", "");
    let path = view(&folder, &format!("{CELL}.full_models.txt"));
    let mut record = read_record(&path).unwrap();
    record.values[0].value += 0.01e-12;
    std::fs::write(&path, record.render()).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("full_models.txt") && error.contains("in the view"), "{error}");

    // a fresh view 0.3 ps off the committed one fails and 0.2 ps passes, in the fragment view
    // and in the record view; the committed views are those of the repository
    for (apart, passes) in [(0.3e-3, false), (0.2e-3, true), (-0.3e-3, false), (-0.2e-3, true)] {
        let folder = copy(&format!("fresh_view_{}", (apart * 1e4) as i64), "");
        let path = view(&folder, &format!("{CELL}.lib"));
        std::fs::write(&path, nudge(&read(&path), "removal_rising", 2, apart)).unwrap();
        assert_eq!(run_with(&config(), &folder, true).is_ok(), passes, "fragment view {apart:e}");
        let folder = copy(&format!("fresh_record_view_{}", (apart * 1e4) as i64), "");
        let path = view(&folder, &format!("{CELL}.full_models.txt"));
        let mut record = read_record(&path).unwrap();
        let last = record.values.len() - 1;
        (record.values[last].value, record.values[last].pass) = (record.values[last].value + apart * 1e-9, record.values[last].pass + apart * 1e-9);
        std::fs::write(&path, record.render()).unwrap();
        assert_eq!(run_with(&config(), &folder, true).is_ok(), passes, "record view {apart:e}");
    }

    // a garbled or missing view fails
    for name in [format!("{CELL}.lib"), format!("{CELL}.full_models.txt")] {
        let folder = copy("view_missing", "");
        std::fs::remove_file(view(&folder, &name)).unwrap();
        assert!(run(&folder, false).is_err(), "{name} missing");
        assert!(run_with(&config(), &folder, true).is_err(), "{name} missing, fresh");
        let folder = copy("view_garbled", "");
        let text = read(&view(&folder, &name));
        std::fs::write(view(&folder, &name), &text[..text.len() / 2]).unwrap();
        assert!(run(&folder, false).is_err(), "{name} garbled");
        assert!(run_with(&config(), &folder, true).is_err(), "{name} garbled, fresh");
    }

    // a sample pair listed as left out passes with its fragment view left out of the fresh
    // sample, and fails unlisted
    let row = format!("sky130_hd:liberty:{CELL}/{CORNER}/present   removal +3.98 ps against the full models\n");
    let folder = copy("listed_pair", &row);
    std::fs::remove_file(view(&folder, &format!("{CELL}.lib"))).unwrap();
    run_with(&config(), &folder, true).unwrap();
    std::fs::write(folder.join("pending"), own_rows()).unwrap();
    assert!(run_with(&config(), &folder, true).is_err());
}

/// Every committed fragment and record names the digest of what made it, and a card, deck or
/// index changed without make lib names the files it made as stale.
#[test]
fn a_changed_card_or_index_names_the_stale_files() {
    // one card parameter changed in a copy of a corner's cards names every fragment and record
    // of that corner
    let folder = copy("stale_card", "");
    let cards = folder.join("cards");
    copy_tree(&root().join("cards"), &cards);
    let card = cards.join(CORNER).join("nfet_01v8.spice");
    let text = std::fs::read_to_string(&card).unwrap();
    let at = text.find(" vth0 = ").expect("the card has no vth0") + " vth0 = ".len();
    let end = at + text[at..].find(' ').unwrap();
    let changed = format!("{}0.55{}", &text[..at], &text[end..]);
    assert_ne!(changed, text);
    std::fs::write(&card, changed).unwrap();
    let error = run_with(&config_for(&folder, Some(&cards)), &folder, false).unwrap_err();
    for cell in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrbp_2"] {
        for file in [format!("{cell}.lib"), format!("{cell}.full_models.txt"), format!("{cell}.between.txt")] {
            let stale = format!("{} is stale, remake it with make lib: card nfet_01v8 changed", folder.join("lib").join(CORNER).join(&file).display());
            assert!(error.contains(&stale), "{stale}\n{error}");
        }
    }

    // a changed index in the configuration names the fragments that it indexes
    let folder = copy("stale_index", "");
    let mut config = config_for(&folder, None);
    config.liberty.constraint_points.get_mut("removal").unwrap()[0].push(1.4);
    let error = run_with(&config, &folder, false).unwrap_err();
    for cell in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrbp_2"] {
        let stale = format!("{} is stale, remake it with make lib: config indices changed", folder.join("lib").join(CORNER).join(format!("{cell}.lib")).display());
        assert!(error.contains(&stale), "{stale}\n{error}");
    }

    // a fragment whose digest lines are gone fails
    let folder = copy("no_digest", "");
    let path = folder.join("lib").join(CORNER).join(format!("{CELL}.lib"));
    let text = std::fs::read_to_string(&path).unwrap();
    // the comment closes on the last digest line, so the closing is kept
    let kept: Vec<&str> = text.lines().map(|line| if line.trim_start().starts_with("digest ") { if line.ends_with("*/") { "*/" } else { "" } } else { line }).collect();
    std::fs::write(&path, kept.join("\n") + "\n").unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("no digest lines"), "{error}");
}

/// A value hand-edited in a row that the sample does not rebuild, moved 4 ps past its full-model
/// record, fails against that record.
#[test]
fn a_hand_edit_in_an_unsampled_row_fails_against_its_record() {
    let folder = copy("hand_edit", "");
    let path = folder.join("lib").join(CORNER).join(format!("{CELL}.lib"));
    let text = std::fs::read_to_string(&path).unwrap();
    // the second row of recovery is at a related transition that the sample does not rebuild
    let config = config();
    let record = read_record(&record_path(&root().join("lib"), CORNER, CELL)).unwrap();
    let second = record.values.iter().filter(|v| v.request.kind == Kind::Recovery).map(|v| v.request.related).find(|r| (*r - 0.01e-9).abs() > 1e-15).unwrap();
    assert!(!config.liberty.sample_related.iter().any(|ns| (second - ns * 1e-9).abs() < 1e-15));
    let full = record.values.iter().find(|v| v.request.kind == Kind::Recovery && (v.request.related - second).abs() < 1e-15).unwrap();
    let written = written_here(&folder);
    let fitted = written.iter().find(|(r, _)| r.kind == Kind::Recovery && r.same_point(&full.request)).unwrap().1;
    let moved = nudge(&text, "recovery_rising", 1, (full.value + 4e-12 - fitted) * 1e9);
    std::fs::write(&path, moved).unwrap();
    let error = run(&folder, false).unwrap_err();
    assert!(error.contains("recovery") && error.contains("MISS"), "{error}");
}
