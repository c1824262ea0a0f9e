use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// The binary as a new user runs it: each bad input must stop the run with one line that names its
// cause, and before any job where the cause can be seen from the configuration or the kit.

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("run").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn ifcard(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_ifcard"));
    command.args(args).current_dir(project()).env("RUST_BACKTRACE", "0");
    command
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// Runs and expects a failure whose last line holds every part.
fn fails_naming(command: &mut Command, parts: &[&str]) -> String {
    let output = command.output().expect("cannot start ifcard");
    let text = text(&output);
    assert!(!output.status.success(), "the run passed:\n{text}");
    let last = String::from_utf8_lossy(&output.stderr).trim_end().lines().last().unwrap_or_default().to_string();
    for part in parts {
        assert!(last.contains(part), "no '{part}' in the last line:\n{text}");
    }
    text
}

/// A command line that clap refuses, whose message holds every part.
fn refused(command: &mut Command, parts: &[&str]) {
    let output = command.output().expect("cannot start ifcard");
    let text = text(&output);
    assert!(!output.status.success(), "the command passed:\n{text}");
    for part in parts {
        assert!(text.contains(part), "no '{part}' in:\n{text}");
    }
}

/// A run of one corner into a scratch folder.
fn run_into(folder: &Path, config: Option<&str>) -> Command {
    let out = folder.join("cards");
    let build = folder.join("build");
    let mut args = Vec::new();
    if let Some(config) = config {
        args.extend(["--config", config]);
    }
    args.extend(["run", "--corner", "tt_025C_1v80", "--jobs", "1", "--out", out.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    ifcard(&args)
}

/// Nothing was handed to a worker.
fn no_job_ran(folder: &Path) {
    assert!(!folder.join("build/runs").exists(), "a worker was started in {}", folder.display());
}

// CASES OF THE CONFIGURATION

// Each case is ifcard.toml with one line changed (two where the sample must follow the cells), so
// that it tests that line and nothing else.
#[test]
fn each_case_differs_from_the_configuration_in_one_line() {
    let base = std::fs::read_to_string(project().join("ifcard.toml")).unwrap();
    for (case, lines) in [("flavour", 1), ("size", 1), ("evaluations", 1), ("second_cell", 2), ("extract", 1)] {
        let text = std::fs::read_to_string(project().join(format!("tests/cases/run/{case}.toml"))).unwrap();
        let (a, b): (Vec<&str>, Vec<&str>) = (base.lines().collect(), text.lines().collect());
        assert_eq!(a.len(), b.len(), "{case}.toml has another line count than ifcard.toml; remake it with tests/cases/run/remake.sh");
        let differing = a.iter().zip(&b).filter(|(x, y)| x != y).count();
        assert_eq!(differing, lines, "{case}.toml differs from ifcard.toml in {differing} lines; remake it with tests/cases/run/remake.sh");
    }
}

#[test]
fn a_flavour_that_the_kit_lacks_is_named_before_the_run() {
    let folder = scratch("flavour");
    fails_naming(&mut run_into(&folder, Some("tests/cases/run/flavour.toml")), &["no device sky130_fd_pr__nfet_01v8_hvt", "its 1.8 V FET flavours are", "nfet_01v8_lvt, pfet_01v8"]);
    no_job_ran(&folder);
}

#[test]
fn a_size_outside_every_bin_is_named_before_the_run() {
    let folder = scratch("size");
    fails_naming(&mut run_into(&folder, Some("tests/cases/run/size.toml")), &["nfet_01v8_lvt: no bin of the kit covers W/L = 2000/0.15 um", "its bins reach W"]);
    no_job_ran(&folder);
}

#[test]
fn too_few_evaluations_are_named_before_the_run() {
    let folder = scratch("evaluations");
    fails_naming(&mut run_into(&folder, Some("tests/cases/run/evaluations.toml")), &["evaluations_per_unknown = 1 is below the least the fit can run on, 2"]);
    no_job_ran(&folder);
}

#[test]
fn an_output_folder_that_cannot_be_made_is_named_before_the_run() {
    let folder = scratch("out");
    let mut command = ifcard(&["run", "--corner", "tt_025C_1v80", "--out", "tests/cases/run/cards", "--build", folder.join("build").to_str().unwrap()]);
    fails_naming(&mut command, &["cannot make the output folder tests/cases/run/cards/tt_025C_1v80"]);
    no_job_ran(&folder);
}

// THE WORKING FOLDER AND THE KIT

#[test]
fn the_configuration_is_read_at_run_time_from_the_working_folder() {
    let folder = scratch("edited");
    let base = std::fs::read_to_string(project().join("ifcard.toml")).unwrap();
    assert!(base.contains("kit = \"sky130A\""));
    std::fs::write(folder.join("ifcard.toml"), base.replace("kit = \"sky130A\"", "kit = \"nokit\"")).unwrap();
    let mut command = ifcard(&["run", "--corner", "tt_025C_1v80"]);
    command.current_dir(&folder);
    let text = fails_naming(&mut command, &["kit nokit not found: ", "nokit is not a folder"]);
    assert!(!text.contains("kit nokit at"), "a kit that is not there was described:\n{text}");

    let empty = scratch("empty");
    let mut command = ifcard(&["run"]);
    command.current_dir(&empty);
    fails_naming(&mut command, &["no ifcard.toml in", "--config"]);
}

#[test]
fn a_run_without_pdk_root_fails_and_a_run_with_it_names_the_kit() {
    let folder = scratch("stamp");
    let mut command = run_into(&folder, None);
    command.env_remove("PDK_ROOT");
    fails_naming(&mut command, &["PDK_ROOT is not set"]);
    no_job_ran(&folder);

    // the kit and its stamp are printed before the run's own work
    let text = fails_naming(&mut run_into(&folder, Some("tests/cases/run/size.toml")), &["no bin of the kit"]);
    let first = text.lines().next().unwrap_or_default();
    assert!(first.starts_with("kit sky130A at ") && first.contains(", open_pdks "), "{text}");
}

/// A kit that lies beside the installed one, every file linked to it but the combined library,
/// which ends before the `.endl` of its tt section. No kit file is copied into the project.
fn truncated_kit(folder: &Path) -> PathBuf {
    let installed = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).join("sky130A");
    let root = folder.join("pdk");
    let link_all_but = |from: &Path, to: &Path, keep: &str| {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            if entry.file_name() != keep {
                std::os::unix::fs::symlink(entry.path(), to.join(entry.file_name())).unwrap();
            }
        }
    };
    let kit = root.join("sky130A");
    link_all_but(&installed, &kit, "libs.tech");
    link_all_but(&installed.join("libs.tech"), &kit.join("libs.tech"), "combined");
    let combined = kit.join("libs.tech/combined");
    link_all_but(&installed.join("libs.tech/combined"), &combined, "sky130.lib.spice");
    let lib = std::fs::read_to_string(installed.join("libs.tech/combined/sky130.lib.spice")).unwrap();
    let end = lib.find(".endl tt").expect("the installed library has no .endl tt");
    std::fs::write(combined.join("sky130.lib.spice"), &lib[..end]).unwrap();
    root
}

#[test]
fn a_truncated_kit_file_names_the_worker_log_and_ngspice_error() {
    let folder = scratch("truncated");
    let root = truncated_kit(&folder);
    let mut command = run_into(&folder, None);
    command.env("PDK_ROOT", &root);
    let parts = ["the kit's sweeps, which load ", "sky130.lib.spice: job targets tt_025C_1v80 failed: its worker died twice", "\"ERROR, .endl not found\"", "targets_tt_025C_1v80.log"];
    let text = fails_naming(&mut command, &parts);
    assert!(text.contains("died running job targets tt_025C_1v80") && text.contains("run again on a new worker"), "the first death was not logged:\n{text}");

    // the same kit named relative to the working folder, which the workers, each in its own
    // folder, must still find
    let relative = from_project(&std::path::absolute(&root).unwrap());
    assert!(relative.is_relative());
    let mut command = run_into(&folder, None);
    command.env("PDK_ROOT", relative);
    fails_naming(&mut command, &parts);
}

// COMMAND LINE

#[test]
fn the_command_line_checks_its_options() {
    let output = ifcard(&["--version"]).output().unwrap();
    assert!(output.status.success() && text(&output).starts_with(&format!("ifcard {}", env!("CARGO_PKG_VERSION"))), "{}", text(&output));

    refused(&mut ifcard(&["run", "--jobs", "0"]), &["--jobs takes one worker or more, not 0"]);
    refused(&mut ifcard(&["liberty", "-j", "0"]), &["--jobs takes one worker or more, not 0"]);
    refused(&mut ifcard(&["run", "-j", "two"]), &["--jobs takes a whole number of workers, not two"]);

    // a comma list is split, and an unknown name lists the corners
    let folder = scratch("corners");
    let mut command = ifcard(&["run", "--corner", "tt_025C_1v80,tt_100C_1v80", "--out", folder.join("cards").to_str().unwrap(), "--build", folder.join("build").to_str().unwrap()]);
    fails_naming(&mut command, &["no corner tt_100C_1v80 in the configuration; its corners are tt_025C_1v80, tt_n40C_1v80, tt_125C_1v80"]);
    no_job_ran(&folder);

    // every option of every command has its help line
    for command in ["run", "liberty", "compare", "search", "playback"] {
        let output = ifcard(&[command, "--help"]).output().unwrap();
        let help = text(&output);
        let options = help.split("Options:").nth(1).unwrap_or_else(|| panic!("{command} --help has no options:\n{help}"));
        for line in options.lines().filter(|l| l.trim_start().starts_with('-')) {
            let words: Vec<&str> = line.split("  ").map(str::trim).filter(|w| !w.is_empty()).collect();
            assert!(words.len() >= 2, "{command}: option without help: {line}");
        }
    }
}

// CHECKS BEFORE THE FIRST SIMULATION

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";

fn kit_root() -> PathBuf {
    std::path::absolute(std::env::var_os("PDK_ROOT").expect("PDK_ROOT")).unwrap()
}

/// The same folder named from the project's root, through "..".
fn from_project(path: &Path) -> PathBuf {
    let here = std::path::absolute(project()).unwrap();
    let mut relative = PathBuf::new();
    for _ in here.components().skip(1) {
        relative.push("..");
    }
    relative.join(path.strip_prefix("/").unwrap())
}

fn search_at(folder: &Path, related: &str) -> Command {
    ifcard(&["search", "--corner", "tt_125C_1v80", "--kind", "removal", "--related", related, "--build", folder.join("build").to_str().unwrap()])
}

#[test]
fn a_relative_kit_path_reaches_the_extraction_and_the_search_prints_its_trials() {
    let folder = scratch("relative_kit");
    let relative = from_project(&kit_root());
    assert!(relative.is_relative() && project().join(&relative).join("sky130A").is_dir(), "{}", relative.display());
    let output = search_at(&folder, "0.5").env("PDK_ROOT", &relative).output().unwrap();
    let text = text(&output);
    assert!(output.status.success(), "the search failed with PDK_ROOT {}:\n{text}", relative.display());
    assert!(project().join("build/extracted").join(format!("{CELL}.spice")).is_file());
    assert!(text.contains("removal at related 0.5000 ns"), "{text}");
    trials_printed(&text, "offset", false);

    // a recovery trial that captures gives its clock-to-Q
    let output = ifcard(&["search", "--corner", "tt_025C_1v80", "--kind", "recovery", "--related", "0.01", "--build", folder.join("build").to_str().unwrap()]).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{text}");
    trials_printed(&text, "offset", true);
}

/// Every trial of the search is printed with its offset or width, verdict and margin, as many as
/// the summary counts; a search whose trials capture gives their clock-to-Q where they pass.
fn trials_printed(text: &str, axis: &str, captures: bool) {
    let trials: Vec<&str> = text.lines().filter(|l| l.starts_with("trial ")).collect();
    let count: usize = text.lines().find_map(|l| l.split(" trials,").next().filter(|_| l.contains(" trials,"))?.rsplit(' ').next()?.parse().ok()).expect("no count of trials");
    assert_eq!(trials.len(), count, "{text}");
    for line in &trials {
        assert!(line.contains(&format!(": {axis} ")) && (line.contains(", pass, clock-to-Q") || line.contains(", fail, clock-to-Q -")), "{line}");
        // each trial ends with its margin, a number where a trial passes with a settled delay to
        // measure against (below zero where it settles early) and - otherwise
        let (before, margin) = line.rsplit_once(", margin ").unwrap_or_else(|| panic!("no margin: {line}"));
        assert!(margin == "-" || margin.parse::<f64>().is_ok_and(f64::is_finite), "{line}");
        if line.contains(", fail,") {
            assert_eq!(margin, "-", "{line}");
        }
        if line.contains(", pass,") {
            assert_eq!(before.ends_with("clock-to-Q -"), !captures, "{line}");
        }
    }
    assert!(trials.iter().any(|l| l.contains(", pass,")) && trials.iter().any(|l| l.contains(", fail,")), "{text}");
}

#[test]
fn a_failed_extraction_quotes_both_streams_and_keeps_the_last_netlist() {
    let folder = scratch("extract");
    let config = ifcard::config::Config::load(&project().join("ifcard.toml")).unwrap();
    let netlist = ifcard::cells::characterise::extract(&config, CELL).unwrap();
    let before = std::fs::read(&netlist).unwrap();
    let mut command = ifcard(&["--config", "tests/cases/run/extract.toml", "search", "--corner", "tt_025C_1v80", "--kind", "removal", "--related", "0.5", "--build", folder.join("build").to_str().unwrap()]);
    let parts = ["failed (exit status: 3)", "its standard output ends: the kit tech is not under PDK_ROOT", "its standard error ends: extraction stopped", "its files are in build/extracted/.extract-"];
    fails_naming(&mut command, &parts);
    assert_eq!(std::fs::read(&netlist).unwrap(), before, "the failed extraction replaced {}", netlist.display());
    no_job_ran(&folder);
}

#[test]
fn a_cell_without_a_clear_listed_second_stops_the_run_before_any_simulation() {
    let folder = scratch("second_cell");
    let (out, build) = (folder.join("lib"), folder.join("build"));
    let mut command = ifcard(&["--config", "tests/cases/run/second_cell.toml", "liberty", "--corner", "tt_025C_1v80", "--out", out.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    fails_naming(&mut command, &["sky130_fd_sc_hd__dfxtp_1: the flop has no clear"]);
    no_job_ran(&folder);
    assert!(!out.join("tt_025C_1v80").join(format!("{CELL}.full_models.txt")).exists(), "the first cell was written");
}

#[test]
fn a_read_only_fragment_stops_the_run_before_any_simulation_and_leaves_the_pair() {
    let folder = scratch("read_only");
    let corner = "tt_125C_1v80";
    let (out, build) = (folder.join("lib"), folder.join("build"));
    std::fs::create_dir_all(out.join(corner)).unwrap();
    let committed: Vec<PathBuf> = std::fs::read_dir(project().join("lib").join(corner)).unwrap().map(|e| e.unwrap().path()).collect();
    assert!(committed.len() >= 6, "{committed:?}");
    for path in &committed {
        std::fs::copy(path, out.join(corner).join(path.file_name().unwrap())).unwrap();
    }
    let fragment = out.join(corner).join(format!("{CELL}.lib"));
    let mut permissions = std::fs::metadata(&fragment).unwrap().permissions();
    permissions.set_readonly(true);
    std::fs::set_permissions(&fragment, permissions).unwrap();

    let mut command = ifcard(&["liberty", "--corner", corner, "--out", out.to_str().unwrap(), "--build", build.to_str().unwrap()]);
    fails_naming(&mut command, &[&format!("{} is read-only: make it writable or remove it", fragment.display())]);
    no_job_ran(&folder);
    for path in &committed {
        let copy = out.join(corner).join(path.file_name().unwrap());
        assert_eq!(std::fs::read(&copy).unwrap(), std::fs::read(path).unwrap(), "{} changed", copy.display());
    }
}

/// A kit beside the installed one, every file linked to it but the version stamp, whose open_pdks
/// build is edited.
fn restamped_kit(folder: &Path) -> PathBuf {
    let installed = kit_root().join("sky130A");
    let root = folder.join("pdk");
    let kit = root.join("sky130A");
    std::fs::create_dir_all(kit.join(".config")).unwrap();
    for entry in std::fs::read_dir(&installed).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name() != ".config" {
            std::os::unix::fs::symlink(entry.path(), kit.join(entry.file_name())).unwrap();
        }
    }
    let text = std::fs::read_to_string(installed.join(".config/nodeinfo.json")).unwrap();
    let mut stamp: serde_json::Value = serde_json::from_str(&text).unwrap();
    stamp["build"]["open_pdks"] = "0.0.1".into();
    std::fs::write(kit.join(".config/nodeinfo.json"), serde_json::to_string_pretty(&stamp).unwrap()).unwrap();
    root
}

#[test]
fn cards_of_another_kit_version_are_refused_by_search_liberty_and_compare() {
    let folder = scratch("restamped");
    let root = restamped_kit(&folder);
    let installed = ifcard::cards::kit::stamp(&kit_root(), "sky130A").unwrap().expect("the installed kit carries a stamp");
    let edited = ifcard::cards::kit::stamp(&root, "sky130A").unwrap().unwrap();
    assert!(edited.starts_with("open_pdks 0.0.1 ") && edited != installed, "{edited}");
    let parts = [format!("was fitted on sky130A with {installed}, but the kit sky130A under PDK_ROOT states {edited}"), "make the cards again on this kit (make cards)".to_string()];
    let parts: Vec<&str> = parts.iter().map(String::as_str).collect();
    let (out, build) = (folder.join("lib"), folder.join("build"));
    let commands = [
        vec!["search", "--corner", "tt_025C_1v80", "--kind", "removal", "--related", "0.5", "--build", build.to_str().unwrap()],
        vec!["liberty", "--corner", "tt_025C_1v80", "--out", out.to_str().unwrap(), "--build", build.to_str().unwrap()],
        vec!["compare", "--corner", "tt_025C_1v80"],
    ];
    for args in commands {
        let mut command = ifcard(&args);
        command.env("PDK_ROOT", &root);
        fails_naming(&mut command, &parts);
    }
    no_job_ran(&folder);
}

#[test]
fn negative_and_out_of_range_numbers_reach_the_checks_that_name_the_option() {
    refused(&mut ifcard(&["run", "-j", "-1"]), &["--jobs takes one worker or more, not -1"]);
    refused(&mut ifcard(&["liberty", "--jobs", "-2"]), &["--jobs takes one worker or more, not -2"]);
    let folder = scratch("transitions");
    for related in ["-0.5", "0", "0.0099", "1.5001", "5", "500"] {
        fails_naming(&mut search_at(&folder, related), &[&format!("--related {related} lies outside the transitions of the library's driver waveform, 0.01 to 1.5 ns")]);
    }
    let mut command = search_at(&folder, "0.5");
    command.args(["--constrained", "-2"]);
    fails_naming(&mut command, &["--constrained -2 lies outside the transitions of the library's driver waveform, 0.01 to 1.5 ns"]);
    no_job_ran(&folder);
}

#[test]
fn a_build_folder_that_cannot_take_files_is_named() {
    let folder = scratch("build_file");
    let build = folder.join("build");
    std::fs::write(&build, "a file where the build folder goes").unwrap();
    let name = build.to_str().unwrap();
    for args in [
        vec!["search", "--corner", "tt_125C_1v80", "--kind", "removal", "--related", "0.5", "--build", name],
        vec!["liberty", "--corner", "tt_125C_1v80", "--out", folder.join("lib").to_str().unwrap().to_string().leak(), "--build", name],
        vec!["run", "--corner", "tt_125C_1v80", "--out", folder.join("cards").to_str().unwrap().to_string().leak(), "--build", name],
    ] {
        fails_naming(&mut ifcard(&args), &[&format!("--build: cannot make the output folder {name}")]);
    }
}
