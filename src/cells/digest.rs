use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Serialize;
use sha2::{Digest, Sha256};

use crate::cells::{bench, constraint};
use crate::config::{Config, Corner, Liberty};

/// The inputs that made one cell at one corner, each by name (kind and subject) with the SHA-256
/// of its bytes in lower-case hex.
#[derive(Clone, Debug, PartialEq)]
pub struct Digests {
    pub entries: Vec<(String, String)>,
}

/// The word that opens every digest line.
const WORD: &str = "digest";

/// Hex digits of a SHA-256.
const HEX_LENGTH: usize = 64;

// CONFIGURATION GROUPS

#[derive(Serialize)]
struct CornerEntry<'a> {
    kit: &'a str,
    #[serde(flatten)]
    corner: &'a Corner,
}

#[derive(Serialize)]
struct Indices<'a> {
    library: &'a str,
    lef: &'a str, // the cell area
    extra_slews: &'a [f64],
    extra_loads: &'a [f64],
    constraints: &'a [String],
    constraint_points: &'a BTreeMap<String, Vec<Vec<f64>>>,
}

#[derive(Serialize)]
struct Benches<'a> {
    options: &'a str,
    steps_per_edge: f64,
    max_step_ps: f64,
    settle_ns: f64,
    settle_ns_per_pf: f64,
    capacitance_slew_ns: f64,
    lead_ns: f64,
    constraint_max_step_ps: f64,
    recovery_bracket_ns: [f64; 2],
    pulse_margin_ns: f64,
    resolution_ps: f64,
    bisection_trials: usize,
    hint_ps: f64,
}

#[derive(Serialize)]
struct Bounds {
    between_pct: f64,
    between_ps: f64,
    output_limit_pct: f64,
    compare_ps: f64,
    compare_pulse_pct: f64,
    compare_pulse_ps: f64,
    compare_capacitance_pct: f64,
    compare_capacitance_ff: f64,
    compare_setup_pct: f64,
    compare_setup_ps: f64,
    compare_setup_max_ps: f64,
    share_ps: f64,
    share_pulse_pct: f64,
    share_pulse_ps: f64,
    share_setup_pct: f64,
    share_setup_ps: f64,
    share_setup_max_ps: f64,
}

/// The configuration of one corner in its groups, each as compact JSON, so that equal values give
/// equal text however ifcard.toml spaces, orders or spells them.
fn groups(config: &Config, corner: &Corner) -> Result<Vec<(&'static str, String)>> {
    // Every field is named here, so that a new one fails to compile until it is placed.
    let Liberty {
        library,
        lef,
        extract: _,
        netlist: _,
        out: _,
        cells: _,
        sample: _,
        extra_slews,
        extra_loads,
        options,
        steps_per_edge,
        max_step_ps,
        settle_ns,
        settle_ns_per_pf,
        capacitance_slew_ns,
        between_pct,
        between_ps,
        output_limit_pct,
        lead_ns,
        constraint_max_step_ps,
        recovery_bracket_ns,
        pulse_margin_ns,
        resolution_ps,
        bisection_trials,
        hint_ps,
        compare_ps,
        compare_pulse_pct,
        compare_pulse_ps,
        compare_capacitance_pct,
        compare_capacitance_ff,
        compare_setup_pct,
        compare_setup_ps,
        compare_setup_max_ps,
        constraints,
        constraint_points,
        share_ps,
        share_pulse_pct,
        share_pulse_ps,
        share_setup_pct,
        share_setup_ps,
        share_setup_max_ps,
    } = &config.liberty;

    let corner_entry = CornerEntry { kit: &config.kit, corner };
    let indices = Indices { library, lef, extra_slews, extra_loads, constraints, constraint_points };
    let benches = Benches {
        options,
        steps_per_edge: *steps_per_edge,
        max_step_ps: *max_step_ps,
        settle_ns: *settle_ns,
        settle_ns_per_pf: *settle_ns_per_pf,
        capacitance_slew_ns: *capacitance_slew_ns,
        lead_ns: *lead_ns,
        constraint_max_step_ps: *constraint_max_step_ps,
        recovery_bracket_ns: *recovery_bracket_ns,
        pulse_margin_ns: *pulse_margin_ns,
        resolution_ps: *resolution_ps,
        bisection_trials: *bisection_trials,
        hint_ps: *hint_ps,
    };
    let bounds = Bounds {
        between_pct: *between_pct,
        between_ps: *between_ps,
        output_limit_pct: *output_limit_pct,
        compare_ps: *compare_ps,
        compare_pulse_pct: *compare_pulse_pct,
        compare_pulse_ps: *compare_pulse_ps,
        compare_capacitance_pct: *compare_capacitance_pct,
        compare_capacitance_ff: *compare_capacitance_ff,
        compare_setup_pct: *compare_setup_pct,
        compare_setup_ps: *compare_setup_ps,
        compare_setup_max_ps: *compare_setup_max_ps,
        share_ps: *share_ps,
        share_pulse_pct: *share_pulse_pct,
        share_pulse_ps: *share_pulse_ps,
        share_setup_pct: *share_setup_pct,
        share_setup_ps: *share_setup_ps,
        share_setup_max_ps: *share_setup_max_ps,
    };

    Ok(vec![
        ("corner", serde_json::to_string(&corner_entry)?),
        ("indices", serde_json::to_string(&indices)?),
        ("bench", serde_json::to_string(&benches)?),
        ("bounds", serde_json::to_string(&bounds)?),
    ])
}

/// The SHA-256 of some bytes as `sha256sum` prints it.
pub fn hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|byte| format!("{byte:02x}")).collect()
}

fn is_hex(text: &str) -> bool {
    text.len() == HEX_LENGTH && text.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b))
}

/// Reads a file for its digest, or fails naming the input and the path.
fn file_digest(name: &str, path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {name} at {}", path.display()))?;
    Ok(hex(&bytes))
}

/// Digests of every input of one cell at one corner: its cards from the card set under
/// `cards` (which holds a folder for each corner), both deck templates as compiled in, its
/// extracted netlist and the configuration's groups.
pub fn made(config: &Config, corner: &Corner, cell: &str, cards: &Path, netlist: &Path) -> Result<Digests> {
    let mut digests = Digests { entries: Vec::new() };

    // cards of the corner
    let folder = cards.join(&corner.name);
    for device in &config.devices {
        let name = format!("card {}", device.flavour);
        let digest = file_digest(&name, &folder.join(format!("{}.spice", device.flavour)))?;
        digests.add(name, digest)?;
    }

    // deck templates
    digests.add("deck flop".into(), hex(bench::TEMPLATE.as_bytes()))?;
    digests.add("deck constraint".into(), hex(constraint::TEMPLATE.as_bytes()))?;

    // netlist
    let name = format!("netlist {cell}");
    let digest = file_digest(&name, netlist)?;
    digests.add(name, digest)?;

    // configuration
    for (group, text) in groups(config, corner)? {
        digests.add(format!("config {group}"), hex(text.as_bytes()))?;
    }
    Ok(digests)
}

/// The digest lines at the head of a record (among its leading comment lines) or in the
/// opening comment of a Liberty file. A file without them, a garbled line or an input named
/// twice fails.
pub fn read(text: &str) -> Result<Digests> {
    let mut digests = Digests { entries: Vec::new() };
    if let Some(rest) = text.trim_start().strip_prefix("/*") {
        let Some(end) = rest.find("*/") else { bail!("the opening comment is never closed") };
        for line in rest[..end].lines() {
            if line.split_whitespace().next() == Some(WORD) {
                digests.parse(line)?;
            }
        }
        if digests.entries.is_empty() {
            bail!("no digest lines in the opening comment");
        }
    } else {
        for line in text.lines() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            if line.split_whitespace().next() != Some(WORD) {
                break;
            }
            digests.parse(line)?;
        }
        if digests.entries.is_empty() {
            bail!("no digest lines ahead of the record's content");
        }
    }
    Ok(digests)
}

impl Digests {
    /// One line an input, `digest <kind> <subject> <hex>`.
    pub fn lines(&self) -> Vec<String> {
        self.entries.iter().map(|(name, digest)| format!("{WORD} {name} {digest}")).collect()
    }

    /// The digest of a named input, if it is listed.
    pub fn get(&self, name: &str) -> Option<&str> {
        self.entries.iter().find(|(listed, _)| listed == name).map(|(_, digest)| digest.as_str())
    }

    fn parse(&mut self, line: &str) -> Result<()> {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [WORD, kind, subject, digest] = words[..] else {
            bail!("garbled digest line `{}`: it takes the word digest, the kind and name of an input, and its SHA-256", line.trim());
        };
        let name = format!("{kind} {subject}");
        if !is_hex(digest) {
            bail!("the digest of {name} is not {HEX_LENGTH} lower-case hex digits: {digest}");
        }
        self.add(name, digest.to_string())
    }

    fn add(&mut self, name: String, digest: String) -> Result<()> {
        if name.split_whitespace().count() != 2 || name.split_whitespace().collect::<Vec<_>>().join(" ") != name {
            bail!("the input `{name}` must be named by a kind and a subject without spaces");
        }
        if self.get(&name).is_some() {
            bail!("{name} is digested twice");
        }
        self.entries.push((name, digest));
        Ok(())
    }
}

/// Each input whose digest differs, that the file lacks, or that is no longer an input, as a short
/// phrase. Empty when the two agree.
pub fn stale(committed: &Digests, now: &Digests) -> Vec<String> {
    let mut phrases = Vec::new();
    for (name, digest) in &now.entries {
        match committed.get(name) {
            Some(old) if old == digest => {}
            Some(_) => phrases.push(format!("{name} changed")),
            None => phrases.push(format!("{name} missing from the file")),
        }
    }
    for (name, _) in &committed.entries {
        if now.get(name).is_none() {
            phrases.push(format!("{name} is no longer an input"));
        }
    }
    phrases
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::config::default_text;

    const CORNER: &str = "tt_025C_1v80";
    const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";
    const NETLIST: &str = "* extracted\n.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n";

    /// A copy of one corner's cards and a small netlist in a folder of the test's own.
    struct Scratch {
        folder: PathBuf,
        cards: PathBuf,
        netlist: PathBuf,
    }

    impl Scratch {
        fn new(test: &str) -> Scratch {
            let folder = std::env::temp_dir().join(format!("ifcard_digest_{test}_{}", std::process::id()));
            let cards = folder.join("cards");
            std::fs::create_dir_all(cards.join(CORNER)).unwrap();
            for entry in std::fs::read_dir(Path::new("cards").join(CORNER)).unwrap() {
                let path = entry.unwrap().path();
                std::fs::copy(&path, cards.join(CORNER).join(path.file_name().unwrap())).unwrap();
            }
            let netlist = folder.join(format!("{CELL}.spice"));
            std::fs::write(&netlist, NETLIST).unwrap();
            Scratch { folder, cards, netlist }
        }

        fn card(&self, flavour: &str) -> PathBuf {
            self.cards.join(CORNER).join(format!("{flavour}.spice"))
        }

        fn made(&self, config: &Config) -> Result<Digests> {
            made(config, config.corner(CORNER)?, CELL, &self.cards, &self.netlist)
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.folder);
        }
    }

    fn configuration(from: &str, to: &str) -> Config {
        let text = default_text().unwrap();
        assert!(text.contains(from), "{from}");
        Config::parse(&text.replacen(from, to, 1), "test").unwrap()
    }

    fn digests(pairs: &[(&str, char)]) -> Digests {
        Digests { entries: pairs.iter().map(|(name, fill)| (name.to_string(), fill.to_string().repeat(HEX_LENGTH))).collect() }
    }

    // MADE

    #[test]
    fn the_same_inputs_give_the_same_digests_and_a_file_digest_is_its_sha256() {
        assert_eq!(hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
        let scratch = Scratch::new("same");
        std::fs::write(&scratch.netlist, "abc").unwrap();
        let config = Config::default_run().unwrap();
        let first = scratch.made(&config).unwrap();
        assert_eq!(first, scratch.made(&Config::default_run().unwrap()).unwrap());
        assert_eq!(first.get(&format!("netlist {CELL}")), Some("ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"));

        // every card in configuration order, then the decks, the netlist and the groups
        let names: Vec<&str> = first.entries.iter().map(|(name, _)| name.as_str()).collect();
        let mut expected: Vec<String> = config.devices.iter().map(|d| format!("card {}", d.flavour)).collect();
        expected.extend(["deck flop", "deck constraint", &format!("netlist {CELL}"), "config corner", "config indices", "config bench", "config bounds"].map(String::from));
        assert_eq!(names, expected);

        // the compiled-in decks are the files under decks
        assert_eq!(first.get("deck flop"), Some(hex(&std::fs::read("decks/flop.sp").unwrap()).as_str()));
        assert_eq!(first.get("deck constraint"), Some(hex(&std::fs::read("decks/constraint.sp").unwrap()).as_str()));
        assert_ne!(first.get("deck flop"), first.get("deck constraint"));
    }

    #[test]
    fn a_card_changed_in_one_character_changes_only_its_own_digest() {
        let scratch = Scratch::new("card");
        let config = Config::default_run().unwrap();
        let before = scratch.made(&config).unwrap();
        let path = scratch.card("pfet_01v8");
        let mut bytes = std::fs::read(&path).unwrap();
        let last = bytes.len() - 2;
        bytes[last] = if bytes[last] == b'1' { b'2' } else { b'1' };
        std::fs::write(&path, bytes).unwrap();
        let after = scratch.made(&config).unwrap();
        assert_eq!(stale(&before, &after), ["card pfet_01v8 changed"]);
    }

    #[test]
    fn a_missing_card_or_netlist_is_an_error_that_names_it_and_a_card_listed_twice_fails() {
        let scratch = Scratch::new("missing");
        let config = Config::default_run().unwrap();
        std::fs::remove_file(&scratch.netlist).unwrap();
        let error = format!("{:#}", scratch.made(&config).err().unwrap());
        assert!(error.contains(&format!("netlist {CELL}")) && error.contains(&scratch.netlist.display().to_string()), "{error}");
        std::fs::write(&scratch.netlist, NETLIST).unwrap();
        std::fs::remove_file(scratch.card("special_nfet_01v8")).unwrap();
        let error = format!("{:#}", scratch.made(&config).err().unwrap());
        assert!(error.contains("card special_nfet_01v8") && error.contains(&scratch.card("special_nfet_01v8").display().to_string()), "{error}");
        std::fs::copy("cards/tt_025C_1v80/special_nfet_01v8.spice", scratch.card("special_nfet_01v8")).unwrap();
        let twice = configuration("[[device]]\nflavour = \"special_nfet_01v8\"", "[[device]]\nflavour = \"pfet_01v8\"");
        let error = format!("{:#}", scratch.made(&twice).err().unwrap());
        assert!(error.contains("card pfet_01v8 is digested twice"), "{error}");
    }

    #[test]
    fn a_changed_index_list_changes_only_the_indices() {
        let scratch = Scratch::new("indices");
        let before = scratch.made(&Config::default_run().unwrap()).unwrap();
        for (from, to) in [
            ("extra_slews = [0.466527]", "extra_slews = [0.466528]"),
            ("extra_slews = [0.466527]", "extra_slews = [0.466527]\nextra_loads = [0.01]"),
            ("clear_low = [[0.04, 0.15, 0.23, 0.27, 0.3, 0.35]]", "clear_low = [[0.04, 0.15, 0.23, 0.27, 0.3, 0.36]]"),
            ("constraints = [\"recovery\", \"removal\", \"clock_high\", \"clock_low\", \"clear_low\"]", "constraints = [\"recovery\", \"removal\", \"clock_high\", \"clock_low\"]"),
            ("lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "lib/sky130_fd_sc_hd__tt_100C_1v80.lib"),
            ("lef = \"libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef\"", "lef = \"libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef\""),
        ] {
            assert_eq!(stale(&before, &scratch.made(&configuration(from, to)).unwrap()), ["config indices changed"], "{to}");
        }
    }

    #[test]
    fn a_changed_bench_setting_changes_only_the_bench() {
        let scratch = Scratch::new("bench");
        let before = scratch.made(&Config::default_run().unwrap()).unwrap();
        for (from, to) in [
            ("options = \"reltol=1e-3\"", "options = \"reltol=1e-4\""),
            ("resolution_ps = 0.25", "resolution_ps = 0.26"),
            ("recovery_bracket_ns = [-3.0, 1.5]", "recovery_bracket_ns = [-3.0, 1.6]"),
            ("bisection_trials = 16", "bisection_trials = 17"),
            ("settle_ns_per_pf = 40", "settle_ns_per_pf = 41"),
            ("hint_ps = 2 ", "hint_ps = 2.5 "),
        ] {
            assert_eq!(stale(&before, &scratch.made(&configuration(from, to)).unwrap()), ["config bench changed"], "{to}");
        }
    }

    #[test]
    fn a_changed_bound_changes_only_the_bounds() {
        let scratch = Scratch::new("bounds");
        let before = scratch.made(&Config::default_run().unwrap()).unwrap();
        for (from, to) in [
            ("between_pct = 5 ", "between_pct = 6 "),
            ("output_limit_pct = 2 ", "output_limit_pct = 2.5 "),
            ("compare_ps = 3 ", "compare_ps = 3.5 "),
            ("compare_capacitance_ff = 0.05", "compare_capacitance_ff = 0.06"),
            ("share_setup_ps = 0.667", "share_setup_ps = 0.6"),
        ] {
            assert_eq!(stale(&before, &scratch.made(&configuration(from, to)).unwrap()), ["config bounds changed"], "{to}");
        }
    }

    #[test]
    fn a_changed_corner_or_kit_changes_only_the_corner_and_another_corner_nothing() {
        let scratch = Scratch::new("corner");
        let before = scratch.made(&Config::default_run().unwrap()).unwrap();
        for (from, to) in [("temp = 25\n", "temp = 27\n"), ("vdd = 1.8\ntemp = 25\n", "vdd = 1.62\ntemp = 25\n"), ("kit = \"sky130A\"", "kit = \"sky130B\"")] {
            assert_eq!(stale(&before, &scratch.made(&configuration(from, to)).unwrap()), ["config corner changed"], "{to}");
        }
        assert!(stale(&before, &scratch.made(&configuration("temp = 125\n", "temp = 100\n")).unwrap()).is_empty());
    }

    #[test]
    fn fields_that_change_nothing_written_are_no_input() {
        let scratch = Scratch::new("none");
        let before = scratch.made(&Config::default_run().unwrap()).unwrap();
        for (from, to) in [
            ("out = \"lib\"", "out = \"build/lib\""),
            ("netlist = \"build/extracted/{cell}.spice\"", "netlist = \"build/netlists/{cell}.spice\""),
            ("\"signoff/sky130_hd.toml\"", "\"signoff/other.toml\""),
            ("cells = [\"sky130_fd_sc_hd__dfrtp_1\", \"sky130_fd_sc_hd__dfrbp_2\"]", "cells = [\"sky130_fd_sc_hd__dfrbp_2\", \"sky130_fd_sc_hd__dfrtp_1\"]"),
            ("corner = \"tt_025C_1v80\" }", "corner = \"tt_n40C_1v80\" }"),
            ("jobs = 0 ", "jobs = 3 "),
            ("cards = \"cards\"", "cards = \"build/cards\""),
            ("junction_side_um = 20.0", "junction_side_um = 21.0"),
            ("limit_pct = 5 ", "limit_pct = 4 "),
        ] {
            assert!(stale(&before, &scratch.made(&configuration(from, to)).unwrap()).is_empty(), "{to}");
        }
    }

    #[test]
    fn a_reordered_but_equal_configuration_changes_nothing() {
        let scratch = Scratch::new("reordered");
        let before = scratch.made(&Config::default_run().unwrap()).unwrap();
        let text = default_text().unwrap();

        // the liberty table ahead of the corners, with its lines moved, respelled and uncommented
        let (head, liberty) = text.split_at(text.find("[liberty]\n").unwrap());
        let options = "options = \"reltol=1e-3\"\n";
        let recovery = liberty.lines().find(|line| line.starts_with("recovery = ")).unwrap().to_string() + "\n";
        let liberty = liberty
            .replacen(options, "", 1)
            .replacen("[liberty]\n", &format!("[liberty]\n{options}"), 1)
            .replacen(&recovery, "", 1)
            .replacen("[liberty.constraint_points]\n", "", 1)
            .lines()
            .filter(|line| !line.trim_start().starts_with('#'))
            .map(|line| line.split(" #").next().unwrap().trim_end().to_string() + "\n")
            .collect::<String>()
            .replace("settle_ns = 1.0", "settle_ns=1")
            .replace("constraints = [\"recovery\",", "constraints = [ \"recovery\" ,")
            .replace("removal = [[", "[liberty.constraint_points]\nremoval = [[")
            + &recovery;
        assert!(liberty.ends_with(&format!("clear_low = [[0.04, 0.15, 0.23, 0.27, 0.3, 0.35]]\n{recovery}")));

        // the corners after it, last first and respelled
        let split = head.find("[[corner]]").unwrap();
        let (corners, rest) = head[split..].split_at(head[split..].find("[sweep]").unwrap());
        let mut blocks: Vec<&str> = corners.split("[[corner]]\n").filter(|block| !block.is_empty()).collect();
        blocks.reverse();
        let corners = blocks.iter().map(|block| format!("[[corner]]\n{}\n", block.trim_end())).collect::<String>();
        let corners = corners.replace("temp = 25\n", "temp = 25.0\n").replace("vdd = 1.8\ntemp = 25", "vdd   =   1.80\ntemp = 25");
        let reordered = format!("{}{liberty}\n{corners}\n{rest}", &head[..split]);
        assert_ne!(reordered, text);

        let config = Config::parse(&reordered, "reordered").unwrap();
        assert!(config.liberty.options == "reltol=1e-3" && config.liberty.constraint_points.len() == 5);
        assert_eq!(config.corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt_125C_1v80", "tt_n40C_1v80", "tt_025C_1v80"]);
        assert!(stale(&before, &scratch.made(&config).unwrap()).is_empty());
    }

    // LINES AND READ

    #[test]
    fn digest_lines_read_back_from_a_record_and_from_a_liberty_comment() {
        let scratch = Scratch::new("read");
        let digests = scratch.made(&Config::default_run().unwrap()).unwrap();
        let lines = digests.lines();
        assert_eq!(lines.len(), digests.entries.len());
        assert_eq!(lines[0], format!("digest card nfet_01v8 {}", digests.entries[0].1));

        // a record, with a garbled line past its head that is not read
        let record = format!("# Generated by ifcard liberty; do not edit.\n{}\ncell {CELL}\ncorner {CORNER}\ndigest x\n", lines.join("\n"));
        assert_eq!(read(&record).unwrap(), digests);

        // a Liberty fragment, indented, with the comment closed on the last line or on its own
        let indented: Vec<String> = lines.iter().map(|line| format!("   {line}")).collect();
        let fragment = format!("/* Generated by `ifcard liberty`; do not edit. Cell {CELL} at {CORNER}\n{}\n*/\nlibrary (\"x\") {{\n}}\n", indented.join("\n"));
        assert_eq!(read(&fragment).unwrap(), digests);
        let closed = format!("/* Generated by `ifcard liberty`; do not edit.\n{} */\nlibrary (\"x\") {{\n}}\n", indented.join("\n"));
        assert_eq!(read(&closed).unwrap(), digests);
    }

    #[test]
    fn a_missing_garbled_short_or_repeated_digest_fails() {
        let good = format!("digest card nfet_01v8 {}", "0123456789abcdef".repeat(4));
        let record = |lines: &[&str]| format!("# Generated by ifcard liberty; do not edit.\n{}\ncell {CELL}\n", lines.join("\n"));
        let error = |text: String| format!("{:#}", read(&text).err().unwrap());
        assert!(read(&record(&[&good])).is_ok());

        // no digest section
        assert!(error(record(&[])).contains("no digest lines"));
        assert!(error(format!("# title\ncell {CELL}\n{good}\n")).contains("no digest lines"));
        assert!(error("/* Generated by `ifcard liberty` */\nlibrary (\"x\") {\n}\n".into()).contains("no digest lines"));
        assert!(error(format!("/* Generated by `ifcard liberty` */\n{good}\nlibrary (\"x\") {{\n}}\n")).contains("no digest lines"));
        assert!(error(format!("/* Generated by `ifcard liberty`\n{good}\nlibrary (\"x\") {{\n}}\n")).contains("never closed"));
        assert!(read("").is_err());

        // garbled lines
        assert!(error(record(&[&good, "digest card nfet_01v8"])).contains("garbled"));
        assert!(error(record(&[&format!("{good} extra")])).contains("garbled"));
        assert!(error(record(&[&good.replace("card nfet_01v8", "card")])).contains("garbled"));
        let non_hex = good.replace("0123", "0g23");
        assert!(error(record(&[&non_hex])).contains("not 64 lower-case hex digits"));
        assert!(error(record(&[&good.to_uppercase().replacen("DIGEST CARD NFET_01V8", "digest card nfet_01v8", 1)])).contains("hex digits"));

        // one digit short or over
        let short = &good[..good.len() - 1];
        assert!(error(record(&[short])).contains("hex digits"));
        assert!(error(record(&[&format!("{good}0")])).contains("hex digits"));
        assert!(error(format!("/* title\n   {short}\n*/\n")).contains("hex digits"));

        // one input twice, even with the same digest
        assert!(error(record(&[&good, &good])).contains("card nfet_01v8 is digested twice"));
        let other = good.replace("0123", "3210");
        assert!(error(format!("/* title\n{good}\n{other}\n*/\n")).contains("twice"));
    }

    // STALE

    #[test]
    fn stale_names_changed_missing_and_extra_inputs_in_either_order() {
        let committed = digests(&[("card nfet_01v8", 'a'), ("deck flop", 'b'), ("netlist cell", 'c')]);
        let now = digests(&[("card nfet_01v8", 'd'), ("deck flop", 'b'), ("config bench", 'e')]);
        assert_eq!(stale(&committed, &now), ["card nfet_01v8 changed", "config bench missing from the file", "netlist cell is no longer an input"]);
        assert_eq!(stale(&now, &committed), ["card nfet_01v8 changed", "netlist cell missing from the file", "config bench is no longer an input"]);

        // equal sets agree in any order
        assert!(stale(&committed, &committed).is_empty());
        let reordered = digests(&[("netlist cell", 'c'), ("card nfet_01v8", 'a'), ("deck flop", 'b')]);
        assert!(stale(&committed, &reordered).is_empty() && stale(&reordered, &committed).is_empty());

        // a file's digests read back agree with those it was written from
        let text = format!("# title\n{}\ncell x\n", now.lines().join("\n"));
        assert!(stale(&read(&text).unwrap(), &now).is_empty());
    }
}
