use std::path::{Path, PathBuf};

use ifcard::cards::playback;
use ifcard::config::{Config, pdk_root};

mod common;
use common::bin_value;

const CORNER: &str = "tt_025C_1v80";
const RAISE: f64 = 1.1;

fn scratch() -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("junction");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cards")).unwrap();
    folder
}

/// The committed cards of the corner, with every CJS of nfet_01v8 raised by 10 %.
fn raised_cards(config: &Config, folder: &Path) -> PathBuf {
    let from = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(&config.cards).join(CORNER);
    for device in &config.devices {
        let name = format!("{}.spice", device.flavour);
        let mut text = std::fs::read_to_string(from.join(&name)).unwrap_or_else(|error| panic!("card {name}: {error}"));
        if device.flavour == "nfet_01v8" {
            text = text.lines().map(|line| raise_cjs(line) + "\n").collect();
        }
        std::fs::write(folder.join("cards").join(&name), text).unwrap();
    }
    folder.join("cards")
}

fn raise_cjs(line: &str) -> String {
    let words: Vec<&str> = line.split(' ').collect();
    let mut out = Vec::new();
    for (k, word) in words.iter().enumerate() {
        if k >= 2 && words[k - 2] == "cjs" && words[k - 1] == "=" {
            out.push(format!("{:e}", word.parse::<f64>().unwrap() * RAISE));
        } else {
            out.push(word.to_string());
        }
    }
    out.join(" ")
}

// With AD = 4 um2 and PD = W the drain junction is the area term and the gate-edge term, so a
// 10 % raise of CJS shows as 10 % times the area's share of capbd at each bias.
fn closed_form_rrms_pct(card: &str, size: [f64; 2], area_um2: f64, step: f64, top: f64) -> f64 {
    let value = |name: &str| bin_value(card, size, name);
    let (cjs, mjs, pbs) = (value("cjs") / RAISE, value("mjs"), value("pbs"));
    let (cjswgs, mjswgs, pbswgs) = (value("cjswgs"), value("mjswgs"), value("pbswgs"));
    let count = (top / step).round() as usize + 1;
    let mut sum = 0.0;
    for k in 0..count {
        let bias = k as f64 * step;
        let area = cjs * area_um2 * 1e-12 * (1.0 + bias / pbs).powf(-mjs);
        let edge = cjswgs * size[0] * 1e-6 * (1.0 + bias / pbswgs).powf(-mjswgs);
        let error = (RAISE - 1.0) * area / (area + edge);
        sum += error * error;
    }
    100.0 * (sum / count as f64).sqrt()
}

#[test]
fn the_junction_figure_follows_its_closed_form() {
    let config = Config::default_run().unwrap();
    let folder = scratch();
    let cards = raised_cards(&config, &folder);

    // a netlist of every listed cell size, so that the bench accepts it
    let mut netlist = String::from(".subckt sizes\n");
    for (k, (flavour, size)) in config.devices.iter().flat_map(|d| d.cells.iter().map(move |s| (&d.flavour, s))).enumerate() {
        netlist.push_str(&format!("X{k} d g s b sky130_fd_pr__{flavour} w={} l={}\n", size[0], size[1]));
    }
    netlist.push_str(".ends\n");
    std::fs::write(folder.join("cells.spice"), netlist).unwrap();
    let lib = pdk_root().unwrap().join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(lib.is_file(), "no kit at {}", lib.display());
    std::fs::write(folder.join("header.spice"), format!(".lib {} tt\n", lib.display())).unwrap();

    std::env::set_current_dir(&folder).unwrap();
    let figures = playback::playback(&config, &folder.join("header.spice"), &folder.join("cells.spice"), &cards, 25.0).unwrap();
    let figure = |name: &str| figures.lines.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no figure {name}")).1;

    let card = std::fs::read_to_string(cards.join("nfet_01v8.spice")).unwrap();
    let device = config.device("nfet_01v8").unwrap();
    let closed = device
        .held
        .iter()
        .map(|size| closed_form_rrms_pct(&card, *size, config.sweep.junction_area_um2, config.sweep.step, config.sweep.top))
        .fold(0.0, f64::max);
    let played = figure("nfet_01v8_junction_rrms_pct");
    eprintln!("nfet_01v8 junction: playback {played:.3} %, closed form {closed:.3} %");
    assert!((played - closed).abs() < 0.3, "playback {played:.3} % against the closed form {closed:.3} %");

    // the other flavours keep their cards, so their figures stay at the fit's
    assert!(figure("pfet_01v8_hvt_junction_rrms_pct") < 0.01);
}
