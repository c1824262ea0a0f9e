use std::path::{Path, PathBuf};
use std::process::Command;

use ifcard::cells::liberty::Table2;

mod common;
use common::written_table;

const FLOPS: [Flop; 2] = [
    Flop { instance: "first", cell: "sky130_fd_sc_hd__dfrtp_1", variable: "DFRTP_LIB" },
    Flop { instance: "second", cell: "sky130_fd_sc_hd__dfrbp_2", variable: "DFRBP_LIB" },
];

struct Flop {
    instance: &'static str,
    cell: &'static str,
    variable: &'static str, // names the fragment for setup_hold.tcl
}

fn folder(corner: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sta").join(corner);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// REPORT PARSING

/// One path of report_checks, ending at a D pin.
struct Check {
    path_type: String,
    endpoint: String,
    cell: String,
    library: String, // "library setup time" or "library hold time"
    margin: f64,
    slack: f64,
}

fn first_number(line: &str, block: &str) -> f64 {
    line.split_whitespace()
        .next()
        .and_then(|word| word.parse().ok())
        .unwrap_or_else(|| panic!("no number leads the line '{line}' of the path\n{block}"))
}

fn line_where<'a>(lines: &[&'a str], block: &str, what: &str, test: impl Fn(&str) -> bool) -> (usize, &'a str) {
    let index = lines.iter().position(|line| test(line)).unwrap_or_else(|| panic!("no {what} in the path\n{block}"));
    (index, lines[index])
}

fn parse_check(block: &str) -> Check {
    let lines: Vec<&str> = block.lines().map(str::trim).collect();

    let (_, line) = line_where(&lines, block, "path type", |line| line.starts_with("Path Type:"));
    let path_type = line.trim_start_matches("Path Type:").trim().to_string();

    // The data pin is the line just above the arrival time.
    let (arrival, _) = line_where(&lines, block, "data arrival time", |line| line.ends_with("data arrival time"));
    assert!(arrival > 0, "the path opens with its arrival time\n{block}");
    let words: Vec<&str> = lines[arrival - 1].split_whitespace().collect();
    assert!(words.len() >= 2, "no pin and cell above the arrival time\n{block}");
    let endpoint = words[words.len() - 2].to_string();
    let cell = words[words.len() - 1].trim_matches(|c| c == '(' || c == ')').to_string();

    let (_, line) = line_where(&lines, block, "library time", |line| line.contains("library ") && line.ends_with(" time"));
    let library = line[line.find("library").unwrap()..].to_string();
    let margin = first_number(line, block);

    let (_, line) = line_where(&lines, block, "slack", |line| line.contains("slack ("));
    let slack = first_number(line, block);

    Check { path_type, endpoint, cell, library, margin, slack }
}

fn parse_checks(report: &str) -> Vec<Check> {
    report.split("Startpoint:").skip(1).map(parse_check).collect()
}

// SDF PARSING

/// One SETUP or HOLD entry of a cell in the SDF.
struct Timing {
    cell: String,
    instance: String,
    text: String,
}

fn quoted(block: &str, key: &str) -> String {
    let start = block.find(key).unwrap_or_else(|| panic!("no {key} in the SDF cell\n{block}")) + key.len();
    let end = block[start..].find(')').map(|n| start + n).unwrap_or_else(|| panic!("{key} is not closed\n{block}"));
    block[start..end].trim().trim_matches('"').to_string()
}

fn sdf_checks(sdf: &str, keyword: &str) -> Vec<Timing> {
    let mut found = Vec::new();
    for block in sdf.split("(CELL\n").skip(1) {
        let cell = quoted(block, "(CELLTYPE");
        let instance = quoted(block, "(INSTANCE");
        for line in block.lines().map(str::trim) {
            let Some(rest) = line.strip_prefix(&format!("({keyword} ")) else { continue };
            let on_d = rest.starts_with("D ") || rest.starts_with("(posedge D)") || rest.starts_with("(negedge D)");
            if !on_d || !rest.contains("(posedge CLK)") {
                continue;
            }

            // Values must read as a number, either min::max or a single one.
            let tuple = rest.rsplit('(').next().unwrap().trim_end_matches(')');
            for value in tuple.split(':').filter(|value| !value.is_empty()) {
                value.parse::<f64>().unwrap_or_else(|_| panic!("'{value}' of the SDF line '{line}' is not a number"));
            }
            found.push(Timing { cell: cell.clone(), instance: instance.clone(), text: line.to_string() });
        }
    }
    found
}

/// Whether a row of the project's pending list has this key.
fn pending(key: &str) -> bool {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    text.lines().any(|line| line.split_whitespace().next() == Some(key))
}

// ONE CORNER

fn time_corner(corner: &str) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let script = root.join("tests/cases/sta/setup_hold.tcl");
    assert!(script.is_file(), "no script at {}", script.display());
    let folder = folder(corner);
    let sdf = folder.join("two_flops.sdf");

    let mut command = Command::new("sta");
    command.args(["-no_init", "-no_splash", "-exit"]).arg(&script).env("SDF_OUT", &sdf).current_dir(&folder);
    for flop in &FLOPS {
        let fragment = root.join("lib").join(corner).join(format!("{}.lib", flop.cell));
        assert!(fragment.is_file(), "no fragment at {}", fragment.display());
        command.env(flop.variable, &fragment);
    }
    eprintln!("{corner}: {command:?}");
    let output = command.output().expect("cannot run sta, OpenSTA must be on PATH");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("sta.log"), format!("{stdout}{stderr}")).unwrap();
    assert!(output.status.success(), "sta exited with {} at {corner}:\n{stdout}{stderr}", output.status);

    // OpenSTA 3.1.0 numbers most messages ("Warning 198:") but not all ("Error: cannot read").
    let messages: Vec<&str> = stdout
        .lines()
        .chain(stderr.lines())
        .filter(|line| line.trim_start().starts_with("Warning") || line.trim_start().starts_with("Error"))
        .collect();
    assert!(messages.is_empty(), "sta printed messages at {corner}:\n{}", messages.join("\n"));

    // While setup and hold stand on the pending list the fragments hold no data check, and
    // OpenSTA must find none; the moment they are written the row must go
    let checks = parse_checks(&stdout);
    let text = std::fs::read_to_string(&sdf).unwrap_or_else(|e| panic!("no SDF at {}: {e}", sdf.display()));
    if pending("ifcard:setup_hold") {
        let timed: Vec<&Check> = checks.iter().filter(|check| check.endpoint.ends_with("/D")).collect();
        assert!(timed.is_empty(), "ifcard:setup_hold stands on signoff/pending, but OpenSTA times {} checks on D at {corner}", timed.len());
        assert!(stdout.contains("No paths found."), "no report of the D checks at {corner}:\n{stdout}");
        for keyword in ["SETUP", "HOLD"] {
            assert!(sdf_checks(&text, keyword).is_empty(), "ifcard:setup_hold stands on signoff/pending, but the SDF holds {keyword} on D at {corner}");
        }
        assert!(text.contains("(RECOVERY ") && text.contains("(REMOVAL "), "the SDF of {corner} holds no RECOVERY or REMOVAL");
        eprintln!("{corner}: every fragment read with no warning; no setup or hold on D, a listed miss (ifcard:setup_hold)");
        return;
    }

    // Paths to each D
    for flop in &FLOPS {
        let pin = format!("{}/D", flop.instance);
        for (path_type, library) in [("max", "library setup time"), ("min", "library hold time")] {
            let check = checks
                .iter()
                .find(|check| check.path_type == path_type && check.endpoint == pin)
                .unwrap_or_else(|| panic!("no {path_type} path to {pin} at {corner}:\n{stdout}"));
            assert_eq!(check.cell, flop.cell, "{pin} is not a {} at {corner}", flop.cell);
            assert_eq!(check.library, library, "the {path_type} path to {pin} at {corner} has no {library} line");
            eprintln!("{corner}: {path_type} path to {pin} ({}), {library} {:.2} ns, slack {:.2} ns", flop.cell, check.margin, check.slack);
        }
    }

    // SDF entries on each D
    for keyword in ["SETUP", "HOLD"] {
        let entries = sdf_checks(&text, keyword);
        for flop in &FLOPS {
            let mine: Vec<&Timing> = entries.iter().filter(|entry| entry.cell == flop.cell && entry.instance == flop.instance).collect();
            assert!(!mine.is_empty(), "no {keyword} on D of {} ({}) in {}", flop.instance, flop.cell, sdf.display());
            for entry in mine {
                eprintln!("{corner}: SDF {} {}", entry.instance, entry.text);
            }
        }
    }
}

// CORNERS

#[test]
fn setup_and_hold_time_at_tt_025c_1v80() {
    time_corner("tt_025C_1v80");
}

#[test]
fn setup_and_hold_time_at_tt_n40c_1v80() {
    time_corner("tt_n40C_1v80");
}

#[test]
fn setup_and_hold_time_at_tt_125c_1v80() {
    time_corner("tt_125C_1v80");
}

// ARCS FROM RESET_B

/// The arrival at an output port and the edge there, from the flop's line of one reported path.
fn arrival(report: &str, pin: &str) -> (f64, char) {
    let line = report
        .lines()
        .map(str::trim)
        .find(|line| line.ends_with(&format!("flop/{pin} (sky130_fd_sc_hd__dfrbp_2)")))
        .unwrap_or_else(|| panic!("no line of flop/{pin} in the path\n{report}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    let delay = words[0].parse().unwrap_or_else(|_| panic!("no delay leads '{line}'"));
    let edge = words[2].chars().next().filter(|c| *c == '^' || *c == 'v').unwrap_or_else(|| panic!("no edge in '{line}'"));
    (delay, edge)
}

/// OpenSTA must build both arcs from RESET_B of a dfrbp_2 library, as a clear arc to Q (falling)
/// and a preset arc to Q_N (rising), and time a path through each with the delay that the
/// fragment writes at the third point of its slew and load indices.
fn reset_arcs(library: &Path) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let script = root.join("tests/cases/sta/reset_arcs.tcl");
    let text = std::fs::read_to_string(library).unwrap_or_else(|e| panic!("cannot read {}: {e}", library.display()));
    let name = library.strip_prefix(root).unwrap_or(library).display().to_string();

    // (port, pin, edge at the pin, table, arc in report_lib_cell)
    let outputs = [("q", "Q", 'v', "cell_fall", "v -> v"), ("q_n", "Q_N", '^', "cell_rise", "v -> ^")];
    // by pin and related pin alone, so that an arc of the wrong type is found and OpenSTA judges it
    let tables: Vec<Table2> = outputs.iter().map(|(_, pin, _, delay, _)| written_table(&text, "sky130_fd_sc_hd__dfrbp_2", pin, "RESET_B", None, delay)).collect();
    let slew = tables[1].x[2];
    assert_eq!(tables[0].x[2], slew, "Q and Q_N of {name} take different slew indices");

    let folder = folder(&name.replace('/', "_"));
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("LIB", library)
        .env("SLEW", slew.to_string())
        .env("LOAD_Q", tables[0].y[2].to_string())
        .env("LOAD_Q_N", tables[1].y[2].to_string())
        .current_dir(&folder)
        .output()
        .expect("cannot run sta, OpenSTA must be on PATH");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("sta.log"), format!("{stdout}{stderr}")).unwrap();
    assert!(output.status.success(), "sta exited with {} on {name}:\n{stdout}{stderr}", output.status);
    let messages: Vec<&str> = stdout.lines().chain(stderr.lines()).filter(|line| line.trim_start().starts_with("Warning") || line.trim_start().starts_with("Error")).collect();
    assert!(messages.is_empty(), "sta printed messages on {name}:\n{}", messages.join("\n"));

    let (cell, paths) = stdout.split_once("PATH q\n").unwrap_or_else(|| panic!("no paths reported on {name}:\n{stdout}"));
    let (to_q, to_q_n) = paths.split_once("PATH q_n\n").unwrap_or_else(|| panic!("no path to q_n reported on {name}:\n{stdout}"));
    let lines: Vec<&str> = cell.lines().map(str::trim).collect();
    for ((port, pin, edge, delay_name, arc), (table, report)) in outputs.iter().zip(tables.iter().zip([to_q, to_q_n])) {
        let heading = format!("RESET_B -> {pin}");
        let at = lines.iter().position(|line| *line == heading).unwrap_or_else(|| panic!("OpenSTA built no {heading} arc from {name}:\n{cell}"));
        assert_eq!(lines.get(at + 1), Some(&"Reg Set/Clr"), "{heading} of {name} is not a set or clear arc:\n{cell}");
        assert_eq!(lines.get(at + 2), Some(arc), "{heading} of {name} is not {arc}:\n{cell}");

        assert!(!report.contains("No paths found."), "no path from reset_b to {port} on {name}:\n{report}");
        let (delay, seen) = arrival(report, pin);
        let written = table.values[2][2];
        assert_eq!(seen, *edge, "the path from reset_b to {port} on {name} ends on the wrong edge:\n{report}");
        assert!((delay - written).abs() < 6e-5, "the path from reset_b to {port} on {name} takes {delay} ns, the fragment's {delay_name} is {written} ns at {slew} ns and {} pF:\n{report}", table.y[2]);
        eprintln!("{name}: {heading} {arc}, path {delay:.4} ns against {written:.6} ns written at {slew} ns and {} pF", table.y[2]);
    }
}

fn fragment(corner: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("lib").join(corner).join("sky130_fd_sc_hd__dfrbp_2.lib")
}

#[test]
fn reset_arcs_of_dfrbp_2_time_at_tt_025c_1v80() {
    reset_arcs(&fragment("tt_025C_1v80"));
}

#[test]
fn reset_arcs_of_dfrbp_2_time_at_tt_n40c_1v80() {
    reset_arcs(&fragment("tt_n40C_1v80"));
}

#[test]
fn reset_arcs_of_dfrbp_2_time_at_tt_125c_1v80() {
    reset_arcs(&fragment("tt_125C_1v80"));
}

#[test]
fn reset_arcs_of_every_dfrbp_2_sample_view_time() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut views: Vec<PathBuf> = std::fs::read_dir(root.join("lib/sample"))
        .expect("no lib/sample")
        .map(|corner| corner.unwrap().path().join("sky130_fd_sc_hd__dfrbp_2.lib"))
        .filter(|path| path.is_file())
        .collect();
    views.sort();
    assert!(!views.is_empty(), "no sample view of sky130_fd_sc_hd__dfrbp_2 under lib/sample");
    for view in &views {
        reset_arcs(view);
    }
}

// SAMPLE VIEWS

/// Every committed sample view, which signoff's liberty check does not read: OpenSTA reads each
/// with no warning, and so does Yosys.
#[test]
fn every_sample_view_reads_in_opensta_and_yosys_with_no_warning() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut views = Vec::new();
    for corner in std::fs::read_dir(root.join("lib/sample")).expect("no lib/sample") {
        for file in std::fs::read_dir(corner.unwrap().path()).unwrap() {
            let path = file.unwrap().path();
            if path.extension().is_some_and(|e| e == "lib") {
                views.push(path);
            }
        }
    }
    views.sort();
    assert!(!views.is_empty(), "no sample view under lib/sample");
    let folder = folder("views");
    for view in &views {
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(root.join("tests/cases/sta/read_view.tcl"))
            .env("VIEW", view)
            .current_dir(&folder)
            .output()
            .expect("cannot run sta, OpenSTA must be on PATH");
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "sta exited with {} on {}:\n{text}", output.status, view.display());
        let messages: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with("Warning") || line.trim_start().starts_with("Error")).collect();
        assert!(messages.is_empty(), "sta printed messages on {}:\n{}", view.display(), messages.join("\n"));
        assert!(text.contains("read "), "sta read no library from {}:\n{text}", view.display());

        let output = Command::new("yosys")
            .args(["-p", &format!("read_liberty -lib {}", view.display())])
            .env("TMPDIR", "/tmp")
            .current_dir(&folder)
            .output()
            .expect("cannot run yosys, Yosys must be on PATH");
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "yosys exited with {} on {}:\n{text}", output.status, view.display());
        let messages: Vec<&str> = text.lines().filter(|line| line.contains("Warning") || line.contains("ERROR")).collect();
        assert!(messages.is_empty(), "yosys printed messages on {}:\n{}", view.display(), messages.join("\n"));
        assert!(text.contains("Imported 1 cell types from liberty file."), "yosys did not read one cell from {}:\n{text}", view.display());
        eprintln!("{}: read by OpenSTA and Yosys with no warning", view.display());
    }
}
