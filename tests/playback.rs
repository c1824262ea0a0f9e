use std::path::{Path, PathBuf};
use std::process::Command;

use ifcard::cards::playback;
use ifcard::config::{Config, pdk_root};

const CORNER: &str = "tt_125C_1v80";

/// The worst switching point as the bench reports it: flavour, W, L, Vds, Vgs and e in %.
fn worst_point(detail: &[String]) -> (String, f64, f64, f64, f64, f64) {
    let line = detail.iter().find_map(|l| l.strip_prefix("worst cell switching point: ")).expect("the bench names no worst switching point");
    let words: Vec<&str> = line.split_whitespace().collect();
    let size: Vec<f64> = words[1].split('/').map(|v| v.parse().unwrap()).collect();
    let vds: f64 = words[3].strip_prefix("Vds=").unwrap().parse().unwrap();
    let vgs: f64 = words[8].parse().unwrap();
    let error: f64 = words[10].trim_start_matches('(').parse().unwrap();
    assert_eq!(words[4], "Vbs=0", "{line}");
    (words[0].to_string(), size[0], size[1], vds, vgs, error)
}

/// Drain current of one device at one bias by the command-line program, with the models given.
fn drain_current(models: &str, flavour: &str, w: f64, l: f64, vds: f64, vgs: f64, folder: &Path, name: &str) -> f64 {
    // the PMOS sense is mirrored, as in the bench
    let sign = if flavour.starts_with("pfet") { -1.0 } else { 1.0 };
    let deck = format!(
        "* one switching point\n{models}\n.temp 125\n.option reltol=1e-6 abstol=1e-16 vntol=1e-9\nvd d 0 {}\nvg g 0 {}\nvm d dm 0\nx1 dm g 0 0 sky130_fd_pr__{flavour} w={w} l={l}\n.control\nset num_threads=1\nop\nprint i(vm)\nquit\n.endc\n.end\n",
        sign * vds,
        sign * vgs
    );
    let path = folder.join(format!("{name}.sp"));
    std::fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(folder).env("OMP_NUM_THREADS", "1").output().expect("cannot run ngspice");
    let text = String::from_utf8_lossy(&output.stdout);
    let value = text.lines().find_map(|l| l.trim_start().strip_prefix("i(vm) = ")).unwrap_or_else(|| panic!("ngspice printed no current:\n{text}"));
    value.trim().parse().unwrap()
}

#[test]
fn the_worst_switching_point_agrees_with_a_second_simulation() {
    let config = Config::default_run().unwrap();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("playback");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let cards = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(&config.cards).join(CORNER);
    let lib = pdk_root().unwrap().join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(lib.is_file(), "no kit at {}", lib.display());

    // a netlist of every listed cell size, so that the bench accepts it
    let mut netlist = String::from(".subckt sizes\n");
    for (k, (flavour, size)) in config.devices.iter().flat_map(|d| d.cells.iter().map(move |s| (&d.flavour, s))).enumerate() {
        netlist.push_str(&format!("X{k} d g s b sky130_fd_pr__{flavour} w={} l={}\n", size[0], size[1]));
    }
    netlist.push_str(".ends\n");
    std::fs::write(folder.join("cells.spice"), netlist).unwrap();
    std::fs::write(folder.join("header.spice"), format!(".lib {} tt\n", lib.display())).unwrap();

    std::env::set_current_dir(&folder).unwrap();
    let figures = playback::playback(&config, &folder.join("header.spice"), &folder.join("cells.spice"), &cards, 125.0).unwrap();
    let figure = figures.lines.iter().find(|(n, _)| n == "cell_devices_switching_pct").expect("no switching figure").1;
    let (flavour, w, l, vds, vgs, error) = worst_point(&figures.detail);
    assert!((error.abs() - figure).abs() < 1e-3, "the figure {figure} % is not the worst point's {error} %");

    let mut includes = String::new();
    for device in &config.devices {
        includes.push_str(&format!(".include {}\n", cards.join(format!("{}.spice", device.flavour)).display()));
    }
    let kit = drain_current(&format!(".lib {} tt", lib.display()), &flavour, w, l, vds, vgs, &folder, "kit");
    let card = drain_current(&includes, &flavour, w, l, vds, vgs, &folder, "card");
    let floor = config.fit.floor_amps * w / l;
    let second = 100.0 * (card - kit) / kit.abs().max(floor);
    eprintln!("{flavour} {w}/{l} um at Vds = {vds} V, Vgs = {vgs} V: kit {kit:e} A, card {card:e} A, {second:+.4} % against the bench's {error:+.4} %");
    assert!((second - error).abs() < 2e-3, "the second simulation gives {second:+.4} %, the bench {error:+.4} %");
}
