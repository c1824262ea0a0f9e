//! The fixed sample of ifcard.toml is what signoff's [[rebuilt]] holds equal to the committed
//! files: for each sample cell and corner the views of its full-model record, and of its fragment
//! where one is committed; and no other Liberty or record. The cards are held whole.

use std::collections::BTreeSet;
use std::path::Path;

use ifcard::cells::record::record_path;
use ifcard::config::Config;

/// (committed, built) of every [[rebuilt]] entry of a signoff configuration.
fn rebuilt(text: &str) -> BTreeSet<(String, String)> {
    let table: toml::Table = toml::from_str(text).expect("the signoff configuration does not parse");
    let entries = table.get("rebuilt").and_then(|r| r.as_array()).expect("no [[rebuilt]] entry");
    entries
        .iter()
        .map(|entry| {
            let field = |name: &str| entry.get(name).and_then(|v| v.as_str()).unwrap_or_else(|| panic!("a [[rebuilt]] entry without {name}")).to_string();
            (field("committed"), field("built"))
        })
        .collect()
}

/// The entries that the sample asks for, the fragment's view only where it is committed.
fn wanted(config: &Config, root: &Path) -> BTreeSet<(String, String)> {
    let mut out = BTreeSet::from([("cards/*/*.spice".to_string(), "build/cards/*/*.spice".to_string())]);
    for entry in &config.liberty.sample {
        let record = record_path(Path::new("lib/sample"), &entry.corner, &entry.cell).display().to_string();
        out.insert((record.clone(), format!("build/{record}")));
        let fragment = format!("lib/sample/{}/{}.lib", entry.corner, entry.cell);
        if root.join(&fragment).is_file() {
            out.insert((fragment.clone(), format!("build/{fragment}")));
        }
    }
    out
}

#[test]
fn signoff_rebuilds_the_sample_and_nothing_else() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = Config::load(&root.join("ifcard.toml")).unwrap();
    let text = std::fs::read_to_string(root.join("signoff/sky130_hd.toml")).unwrap();
    assert_eq!(rebuilt(&text), wanted(&config, root));
}

/// The same comparison catches a sample entry that signoff does not rebuild, and a rebuilt
/// Liberty that is not in the sample.
#[test]
fn a_rebuilt_list_that_differs_from_the_sample_is_seen() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let config = Config::load(&root.join("ifcard.toml")).unwrap();
    let text = std::fs::read_to_string(root.join("signoff/sky130_hd.toml")).unwrap();
    let short = text.replace("committed = \"lib/sample/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.full_models.txt\"", "committed = \"lib/sample/tt_125C_1v80/sky130_fd_sc_hd__dfrtp_1.full_models.txt\"");
    assert_ne!(short, text);
    assert_ne!(rebuilt(&short), wanted(&config, root));
    let whole = format!("{text}\n[[rebuilt]]\ncommitted = \"lib/*/*.lib\"\nbuilt = \"build/lib/*/*.lib\"\n");
    assert_ne!(rebuilt(&whole), wanted(&config, root));
}
