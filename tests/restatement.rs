use std::path::PathBuf;

use ifcard::cards::flow::{self, Options};
use ifcard::config::{Config, default_text};
use ifcard::spice::pool::Pool;

// At the kit's own TNOM (30 C) the zeroed temperature coefficients have nothing to act on, so a
// restated card must reproduce the kit on every curve before any fit. This checks the folded
// wrapper, the bin selection and the card text against a second simulation of the kit itself.
#[test]
fn a_card_restated_at_the_kits_tnom_reproduces_the_kit() {
    let text = default_text()
        .unwrap()
        .replace("name = \"tt_025C_1v80\"", "name = \"tt_030C_1v80\"")
        .replace("corner = \"tt_025C_1v80\"", "corner = \"tt_030C_1v80\"")
        .replace("temp = 25\n", "temp = 30\n");
    let mut config = Config::parse(&text, "test").unwrap();
    config.devices.retain(|d| d.flavour == "nfet_01v8" || d.flavour == "pfet_01v8_hvt");
    let scratch = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("restatement");
    let _ = std::fs::remove_dir_all(&scratch);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 2, scratch.join("runs"));
    let options = Options {
        corners: vec!["tt_030C_1v80".into()],
        out: scratch.join("cards"),
        build: scratch.join("build"),
        generator: "restatement test".into(),
    };
    let reports = flow::run(&config, &pool, &options).unwrap();
    assert_eq!(reports.len(), 1);
    assert_eq!(reports[0].fits.len(), 4);
    for fit in &reports[0].fits {
        assert!(fit.dc_start_pct < 1e-3, "{} {}: {} % before the fit", fit.flavour, fit.bin, fit.dc_start_pct);
        assert!(fit.cv_start_pct < 1e-3, "{} {}: junction {} % before the fit", fit.flavour, fit.bin, fit.cv_start_pct);
    }
    assert!(scratch.join("cards/tt_030C_1v80/nfet_01v8.spice").is_file());
}

// Away from the kit's TNOM the restated card carries what BSIM4's temperature routine does at T
// (PHI, VBI and every coefficient family), so before any fit it must already lie close to the
// kit. A wrong sign or law in any family shows here as tens of percent.
#[test]
fn a_card_restated_at_the_corners_starts_close_to_the_kit() {
    let mut config = Config::parse(&default_text().unwrap(), "test").unwrap();
    config.devices.retain(|d| d.flavour == "nfet_01v8" || d.flavour == "pfet_01v8_hvt");
    // the start is all that is judged, so the fits may stop early
    config.fit.evaluations_per_unknown = 3;
    let scratch = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("restatement_corners");
    let _ = std::fs::remove_dir_all(&scratch);
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_ifcard")), 2, scratch.join("runs"));
    let options = Options {
        corners: vec!["tt_n40C_1v80".into(), "tt_125C_1v80".into()],
        out: scratch.join("cards"),
        build: scratch.join("build"),
        generator: "restatement test".into(),
    };
    let reports = flow::run(&config, &pool, &options).unwrap();
    assert_eq!(reports.len(), 2);
    for report in &reports {
        assert_eq!(report.fits.len(), 4);
        for fit in &report.fits {
            eprintln!("{} {} {}: {:.3} % before the fit", report.corner, fit.flavour, fit.bin, fit.dc_start_pct);
            assert!(fit.dc_start_pct < 1.0, "{} {} {}: {} % before the fit", report.corner, fit.flavour, fit.bin, fit.dc_start_pct);
        }
    }
}
