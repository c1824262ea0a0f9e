use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

use ifcard::config::Config;
use ifcard::cards::{flow, playback};
use ifcard::cells::{characterise, compare};
use ifcard::spice::pool::{self, Task};

#[derive(Parser)]
#[command(name = "ifcard", about = "Isothermal SKY130 cards and Liberty from ngspice runs")]
struct Cli {
    /// Run configuration; the embedded ifcard.toml when absent
    #[arg(long, global = true)]
    config: Option<PathBuf>,
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Sweep the kit, fit the cards and write them
    Run {
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// Folder for the cards; the configuration's when absent
        #[arg(long)]
        out: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Characterise the cells on the fitted cards and write their Liberty, with the full-model
    /// record of the constraints beside each fragment
    Liberty {
        #[arg(long = "corner", conflicts_with = "sample")]
        corners: Vec<String>,
        /// Only the fixed sample of the configuration, one corner of each cell
        #[arg(long)]
        sample: bool,
        /// Folder of the cards, one subfolder a corner; the configuration's when absent
        #[arg(long)]
        cards: Option<PathBuf>,
        /// Folder for the Liberty; the configuration's when absent
        #[arg(long)]
        out: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Play the cards back against the kit (a signoff bench)
    Playback,
    /// Compare the written constraints with the full-model records beside them, point by point
    Compare {
        #[arg(long = "corner", conflicts_with = "sample")]
        corners: Vec<String>,
        /// Only the fixed sample of the configuration, one corner of each cell
        #[arg(long)]
        sample: bool,
        /// Folder of the Liberty fragments and their records; the configuration's when absent
        #[arg(long)]
        lib: Option<PathBuf>,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// One constraint search of one cell at one corner, printed with its trials
    Search {
        #[arg(long)]
        corner: String,
        #[arg(long)]
        cell: Option<String>,
        /// recovery, removal, clock_high, clock_low or clear_low
        #[arg(long)]
        kind: String,
        /// related and constrained pin transitions in the library's time unit
        #[arg(long)]
        related: f64,
        #[arg(long)]
        constrained: Option<f64>,
        /// the kit's full models instead of the fitted cards
        #[arg(long)]
        full: bool,
        #[arg(long)]
        cards: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Serve jobs of the pool on standard input
    #[command(hide = true)]
    Worker {
        /// the kind of job: deck, cards or cells
        #[arg(long)]
        kind: String,
        #[arg(long)]
        folder: PathBuf,
    },
}

fn config(path: &Option<PathBuf>) -> Result<Config> {
    match path {
        Some(p) => Config::load(p),
        None => Config::default_run(),
    }
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match &cli.command {
        Action::Run { corners, out, build, jobs } => {
            let config = config(&cli.config)?;
            let jobs = jobs.unwrap_or_else(|| config.jobs());
            let pool = pool::Pool::new(std::env::current_exe()?, jobs, build.join("runs"));
            let mut generator = String::from("ifcard run");
            for corner in corners {
                generator.push_str(&format!(" --corner {corner}"));
            }
            let options = flow::Options {
                corners: corners.clone(),
                out: out.clone().unwrap_or_else(|| config.cards.clone()),
                build: build.clone(),
                generator,
            };
            let reports = flow::run(&config, &pool, &options)?;
            flow::print_reports(&reports);
            flow::print_sensitivity(&reports);
        }
        Action::Liberty { corners, sample, cards, out, build, jobs } => {
            let config = config(&cli.config)?;
            let jobs = jobs.unwrap_or_else(|| config.jobs());
            let pool = pool::Pool::new(std::env::current_exe()?, jobs, build.join("runs"));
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
            let options = compare::Options { corners: corners.clone(), lib: lib.clone().unwrap_or_else(|| config.liberty.out.clone()), pending: pending.clone(), sample: *sample };
            compare::run(&config, &options)?;
        }
        Action::Search { corner, cell, kind, related, constrained, full, cards, build } => {
            let config = config(&cli.config)?;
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
