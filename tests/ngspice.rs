use std::path::{Path, PathBuf};
use std::process::Command;

use ifcard::config::pdk_root;
use ifcard::spice::pool::{Deck, Pool};

fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("ngspice").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn pool(folder: &Path) -> Pool {
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 1, folder.join("runs"))
}

fn single_reply(replies: Vec<Vec<Vec<f64>>>) -> Vec<Vec<f64>> {
    assert_eq!(replies.len(), 1);
    replies.into_iter().next().unwrap()
}

// HOT NFET OPERATING POINT

fn nfet_deck() -> String {
    let models = pdk_root().unwrap().join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(models.is_file(), "no SKY130 models at {}", models.display());
    format!(
        "\
* nfet_01v8 operating point at 125 C
.lib {} tt
.temp 125
vd d 0 1.8
vg g 0 1.8
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.end
",
        models.display()
    )
}

fn batch_current(deck: &str, folder: &Path) -> f64 {
    let control = ".control\nop\nprint i(vd)\n.endc\n.end\n";
    let text = deck.trim_end().strip_suffix(".end").expect("deck must end in .end").to_string() + control;
    let path = folder.join("nfet_op.sp");
    std::fs::write(&path, text).unwrap();

    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(folder)
        .output()
        .expect("cannot run ngspice, the command-line program must be on PATH");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "ngspice -b exited with {}:\n{stdout}", output.status);

    let line = stdout
        .lines()
        .find(|line| line.trim_start().starts_with("i(vd) ="))
        .unwrap_or_else(|| panic!("ngspice printed no i(vd) line:\n{stdout}"));
    let value = line.split('=').nth(1).unwrap().trim();
    value.parse().unwrap_or_else(|_| panic!("cannot parse '{value}' in '{line}'"))
}

#[test]
fn library_matches_batch_ngspice() {
    let folder = folder("nfet_op");
    let deck = nfet_deck();

    let job = Deck { deck: deck.clone(), analyses: vec!["op".into()], vectors: vec!["i(vd)".into()] };
    let vectors = single_reply(pool(&folder).run(vec![("nfet_op".into(), job)]).expect("pool run failed"));
    assert_eq!(vectors.len(), 1);
    assert_eq!(vectors[0].len(), 1, "op must give exactly one point");
    let library = vectors[0][0];

    let batch = batch_current(&deck, &folder);

    // ngspice reports the current that a source delivers as negative
    assert!(batch < 0.0 && batch.abs() > 1e-6, "implausible drain current {batch} A");
    let relative = ((library - batch) / batch).abs();
    assert!(relative < 1e-3, "libngspice {library:e} A against ngspice -b {batch:e} A, {:.4} % apart", relative * 100.0);
}

// GARBLED DECK

#[test]
fn garbled_deck_is_an_error() {
    let folder = folder("garbled");
    let deck = "\
* device naming a model that does not exist
vd d 0 1.8
vg g 0 1.8
m1 d g 0 0 no_such_model w=1u l=1u
.end
";
    let job = Deck { deck: deck.into(), analyses: vec!["op".into()], vectors: vec!["i(vd)".into()] };

    match pool(&folder).run(vec![("garbled_op".into(), job)]) {
        Ok(replies) => panic!("garbled deck gave a value: {replies:?}"),
        Err(error) => {
            let text = format!("{error:#}");
            assert!(text.contains("garbled_op"), "error does not name the job: {text}");
            assert!(!text.contains("died"), "the worker crashed instead of rejecting the deck: {text}");
        }
    }
}
