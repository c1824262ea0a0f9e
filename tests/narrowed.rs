use std::path::{Path, PathBuf};

use ifcard::cards::card::{Card, read_card_text};
use ifcard::cards::kit::Kit;
use ifcard::cards::plan::Span;
use ifcard::config::pdk_root;
use ifcard::spice::pool::{Deck, Pool};

const NARROWED: Span = Span { w: [0.55, 1.0], l: [0.15, 0.17] };

fn deck(card: &Path, length: f64) -> Deck {
    let deck = format!(
        "\
* nfet_01v8 narrowed card at 125 C, L = {length} um
.include {}
.temp 125
vd d 0 1.8
vg g 0 1.8
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l={length}
.end
",
        card.display()
    );
    Deck { deck, analyses: vec!["op".into()], vectors: vec!["i(vd)".into()] }
}

#[test]
fn a_narrowed_bin_refuses_a_length_past_its_range() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("narrowed");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // CARD
    let kit = Kit::open(&pdk_root().unwrap(), "sky130A", "tt").unwrap_or_else(|error| panic!("{error:#}"));
    let subckt = kit.subckt("nfet_01v8").unwrap();
    assert_eq!(subckt.models[subckt.bin_for(0.65, 0.175).unwrap()].name, "nshort_model.40");
    let mut card = Card::restated(&kit, "nfet_01v8", "tt_125C_1v80", 125.0, &[[0.65, 0.15]]).unwrap();
    card.narrow("nshort_model.40", NARROWED, 7.0).unwrap();
    let text = card.render("narrowed test");
    let path = folder.join(card.file_name());
    std::fs::write(&path, &text).unwrap();

    // TITLE AND RANGE
    let title = text.lines().find(|line| line.starts_with("* Bin nshort_model.40 narrowed")).unwrap_or_else(|| panic!("no narrowing comment in\n{text}"));
    assert!(title.contains(&format!("to {NARROWED};")), "{title}");
    assert_eq!(read_card_text(&text).unwrap().bins, [("nshort_model.40".to_string(), NARROWED)]);

    // INSIDE THE NARROWED RANGE
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 1, folder.join("runs"));
    let replies = pool.run(vec![("inside".into(), deck(&path, 0.16))]).unwrap_or_else(|error| panic!("{error:#}"));
    let vectors = &replies[0];
    let current = vectors[0][0];
    assert!(current < -1e-6, "implausible drain current {current} A");

    // OUTSIDE IT, INSIDE THE KIT'S BIN
    // The line number in ngspice's first error line moves with the deck, so only the second line is checked.
    let error = match pool.run(vec![("outside".into(), deck(&path, 0.175))]) {
        Ok(replies) => panic!("L = 0.175 um ran on the narrowed card: {replies:?}"),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains("job outside failed"), "{error}");
    assert!(error.contains("could not find a valid modelname"), "{error}");
}
