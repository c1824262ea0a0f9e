use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use ifcard::config::{Config, pdk_root};
use ifcard::cards::{flow, kit, playback};
use ifcard::cells::{characterise, compare};
use ifcard::spice::pool::{self, Task};

#[derive(Parser)]
#[command(
    name = "ifcard",
    version,
    about = "Fits isothermal BSIM4 cards of the SKY130 1.8 V devices at each corner's temperature with ngspice, and characterises the configured flip-flops on them into Liberty"
)]
struct Cli {
    /// Run configuration; ifcard.toml in the working folder when absent, read at every run
    #[arg(long, global = true, value_name = "FILE")]
    config: Option<PathBuf>,
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Sweep the kit, fit the cards and write them, with I-V plots under the build folder
    Run {
        /// Corners to fit, repeated or comma-separated; every corner of the configuration when absent
        #[arg(long = "corner", value_name = "NAME", value_delimiter = ',')]
        corners: Vec<String>,
        /// Folder for the cards, one subfolder a corner; the configuration's when absent
        #[arg(long, value_name = "DIR")]
        out: Option<PathBuf>,
        /// Folder for the workers' runs, the fit reports and the plots
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,
        /// Workers, one ngspice run each; the configuration's jobs (one a core where 0) when absent
        #[arg(short, long, value_name = "N", value_parser = workers_count, allow_negative_numbers = true)]
        jobs: Option<usize>,
    },
    /// Characterise the cells on the fitted cards and write their Liberty, with the full-model
    /// record of the constraints beside each fragment
    Liberty {
        /// Corners to characterise, repeated or comma-separated; every corner when absent
        #[arg(long = "corner", value_name = "NAME", value_delimiter = ',', conflicts_with = "sample")]
        corners: Vec<String>,
        /// Only the fixed sample of the configuration, one corner of each cell with its constraint
        /// tables at liberty.sample_related, written as views into <out>/sample
        #[arg(long)]
        sample: bool,
        /// Folder of the cards, one subfolder a corner; the configuration's when absent
        #[arg(long, value_name = "DIR")]
        cards: Option<PathBuf>,
        /// Folder for the Liberty; the configuration's when absent
        #[arg(long, value_name = "DIR")]
        out: Option<PathBuf>,
        /// Folder for the workers' runs and the benches
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,
        /// Workers, one ngspice run each; the configuration's jobs (one a core where 0) when absent
        #[arg(short, long, value_name = "N", value_parser = workers_count, allow_negative_numbers = true)]
        jobs: Option<usize>,
    },
    /// Play the cards back against the kit (a signoff bench)
    Playback,
    /// Compare the written constraints with the full-model records beside them, point by point,
    /// and tie the fragments to the digests of what made them and to their sample views
    Compare {
        /// Corners to compare, repeated or comma-separated; every corner when absent
        #[arg(long = "corner", value_name = "NAME", value_delimiter = ',', conflicts_with = "sample")]
        corners: Vec<String>,
        /// The fresh sample views under <lib>/sample, against the committed views and against
        /// their fresh full-model records
        #[arg(long)]
        sample: bool,
        /// Folder of the Liberty fragments and their records; the configuration's when absent
        #[arg(long, value_name = "DIR")]
        lib: Option<PathBuf>,
        /// The pending list, whose rows excuse a fragment that is left out
        #[arg(long, value_name = "FILE", default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// One constraint search of one cell at one corner, printed with its trials
    Search {
        /// The corner of the run
        #[arg(long, value_name = "NAME")]
        corner: String,
        /// The cell; the first of the configuration's cells when absent
        #[arg(long)]
        cell: Option<String>,
        /// recovery or removal, or a pulse in its state: clock_high.captures1, clock_high.captures0, clock_low.captures1, clock_low.captures0, clear_low.clock1 or clear_low.clock0
        #[arg(long)]
        kind: String,
        /// Transition of the related pin, in the library's time unit
        #[arg(long, value_name = "TIME", allow_negative_numbers = true)]
        related: f64,
        /// Transition of the constrained pin, in the library's time unit; the related one when absent
        #[arg(long, value_name = "TIME", allow_negative_numbers = true)]
        constrained: Option<f64>,
        /// The kit's full models instead of the fitted cards
        #[arg(long)]
        full: bool,
        /// Folder of the cards; the configuration's when absent
        #[arg(long, value_name = "DIR")]
        cards: Option<PathBuf>,
        /// Folder for the bench and its run
        #[arg(long, value_name = "DIR", default_value = "build")]
        build: PathBuf,
    },
    /// Serve jobs of the pool on standard input
    #[command(hide = true)]
    Worker {
        /// The kind of job: deck, cards or cells
        #[arg(long)]
        kind: String,
        /// The worker's own folder, where ngspice runs and the job logs go
        #[arg(long, value_name = "DIR")]
        folder: PathBuf,
    },
}

/// Reads the configuration and prints where the kit lies, ahead of any work.
fn config(path: &Option<PathBuf>) -> Result<Config> {
    let config = match path {
        Some(p) => Config::load(p)?,
        None => Config::default_run()?,
    };
    eprintln!("{}", kit::describe(&pdk_root()?, &config.kit)?);
    Ok(config)
}

fn workers(config: &Config, jobs: &Option<usize>) -> usize {
    jobs.unwrap_or_else(|| config.jobs())
}

fn workers_count(text: &str) -> Result<usize, String> {
    match text.parse::<i64>() {
        Ok(count) if count < 1 => Err(format!("--jobs takes one worker or more, not {text}")),
        Ok(count) => usize::try_from(count).map_err(|_| format!("--jobs takes fewer workers than {text}")),
        Err(_) => Err(format!("--jobs takes a whole number of workers, not {text}")),
    }
}

/// The build folder must take files before any work starts.
fn check_build(build: &std::path::Path) -> Result<()> {
    ifcard::config::check_writable(build).context("--build")
}

// Errors print on one line, the cause last, so that the line names what to mend.
fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(&cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("error: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: &Cli) -> Result<()> {
    match &cli.command {
        Action::Run { corners, out, build, jobs } => {
            let config = config(&cli.config)?;
            check_build(build)?;
            let pool = pool::Pool::new(std::env::current_exe()?, workers(&config, jobs), build.join("runs"));
            // the title names the command alone, so that remaking one corner leaves the others' cards unchanged
            let options = flow::Options {
                corners: corners.clone(),
                out: out.clone().unwrap_or_else(|| config.cards.clone()),
                build: build.clone(),
                generator: "ifcard run".into(),
            };
            let reports = flow::run(&config, &pool, &options)?;
            flow::print_sensitivity(&reports);
            flow::print_reports(&config, &reports, &options);
            for line in pool.death_report() {
                println!("{line}");
            }
        }
        Action::Liberty { corners, sample, cards, out, build, jobs } => {
            let config = config(&cli.config)?;
            check_build(build)?;
            let pool = pool::Pool::new(std::env::current_exe()?, workers(&config, jobs), build.join("runs"));
            let options = characterise::Options {
                corners: corners.clone(),
                cards: cards.clone().unwrap_or_else(|| config.cards.clone()),
                out: out.clone().unwrap_or_else(|| config.liberty.out.clone()),
                build: build.clone(),
                generator: "ifcard liberty".into(),
                sample: *sample,
            };
            let reports = characterise::run(&config, &pool, &options)?;
            characterise::print_reports(&reports);
            for line in pool.death_report() {
                println!("{line}");
            }
        }
        Action::Playback => {
            let config = config(&cli.config)?;
            let figures = playback::from_environment(&config)?;
            for line in &figures.detail {
                eprintln!("{line}");
            }
            for (name, value) in &figures.lines {
                println!("{name} = {value:.4}");
            }
        }
        Action::Compare { corners, sample, lib, pending } => {
            let config = config(&cli.config)?;
            let options = compare::Options { corners: corners.clone(), lib: lib.clone().unwrap_or_else(|| config.liberty.out.clone()), between: config.liberty.out.clone(), pending: pending.clone(), sample: *sample };
            compare::run(&config, &options)?;
        }
        Action::Search { corner, cell, kind, related, constrained, full, cards, build } => {
            let config = config(&cli.config)?;
            check_build(build)?;
            let cell = cell.clone().unwrap_or_else(|| config.liberty.cells[0].clone());
            let cards = cards.clone().unwrap_or_else(|| config.cards.clone());
            let value = characterise::search_one(&config, &cards, build, corner, &cell, kind, *related, constrained.unwrap_or(*related), *full)?;
            println!("{}", characterise::describe(&value));
        }
        Action::Worker { kind, folder } => match kind.as_str() {
            pool::Deck::KIND => pool::serve::<pool::Deck>(folder)?,
            flow::Job::KIND => pool::serve::<flow::Job>(folder)?,
            characterise::Job::KIND => pool::serve::<characterise::Job>(folder)?,
            _ => anyhow::bail!("no worker of kind {kind}; the kinds are deck, cards and cells"),
        },
    }
    Ok(())
}
