use borlet::design::{Design, load_corners, load_spec_bound};
use borlet::error::{Error, Result};
use borlet::size::{Crossings, Sizing, add_comparator, add_ota, size_switches};
use borlet::{agree, block, netlist, tile, write_atomic};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

#[derive(Parser)]
#[command(
    name = "borlet",
    about = "Sizes, netlists and tiles the front end of a dual-slope capacitance-to-digital converter"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size every block at every corner for least area
    Size {
        #[arg(long, default_value = "design/frontend.toml")]
        design: PathBuf,
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        #[arg(long, default_value = "build/mismatch")]
        mismatch: PathBuf,
        #[arg(long, default_value = "build/sizing.toml")]
        out: PathBuf,
    },
    /// Write one subcircuit per cell
    Netlist {
        #[arg(long, default_value = "build/sizing.toml")]
        sizing: PathBuf,
        #[arg(long, default_value = "build/netlist")]
        out: PathBuf,
    },
    /// Write the operating point that the predictions assume, as parameters for the benches
    Bias {
        #[arg(long, default_value = "build/sizing.toml")]
        sizing: PathBuf,
        #[arg(long, default_value = "build/bench/bias.spice")]
        out: PathBuf,
    },
    /// Write the parameters of the unit cells that Magic draws
    Cells {
        #[arg(long, default_value = "build/sizing.toml")]
        sizing: PathBuf,
        #[arg(long, default_value = "build/cells/params.tcl")]
        out: PathBuf,
    },
    /// Tile the drawn unit cells into a block's GDS
    Tile {
        #[arg(long, default_value = "build/sizing.toml")]
        sizing: PathBuf,
        #[arg(long, default_value = "build/cells")]
        cells: PathBuf,
        #[arg(long, default_value = "build/gds")]
        out: PathBuf,
    },
    /// Print simulated figures over predicted ones, after a bench run
    Agree {
        bench: String,
        #[arg(long, default_value = "build/sizing.toml")]
        sizing: PathBuf,
        /// The bench's output; default $SIGNOFF_DIR/run.log
        #[arg(long)]
        log: Option<PathBuf>,
        /// The corner; default $SIGNOFF_CORNER
        #[arg(long)]
        corner: Option<String>,
    },
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Size {
            design,
            tables,
            mismatch,
            out,
        } => {
            let design = Design::load(&design)?;
            let limits = PathBuf::from(&design.limits);
            let corners = load_corners(&limits)?;
            let rows = borlet::ota::Rows {
                gain_db: load_spec_bound(&limits, "ota_gain", "min")?,
                swing_gain_db: load_spec_bound(Path::new(&design.rows), "ota_swing_gain", "min")?,
            };
            let offset_row_mv = load_spec_bound(&limits, "comparator_offset", "max")?;
            let agreement_max = load_spec_bound(&limits, "comparator_offset_agreement", "max")?;
            let directory = tables;
            let started = Instant::now();
            let tables = borlet::load_tables(&directory, &design, &corners)?;
            let (crossings, crossing_tables) = borlet::load_crossing_tables(&directory, &design, &corners)?;
            let pelgroms = borlet::load_pelgroms(&mismatch, &design, &corners)?;
            eprintln!(
                "tables: {} table sets and {} mismatch fits read in {:.1} s",
                tables.len() + crossing_tables.len(),
                pelgroms.len(),
                started.elapsed().as_secs_f64()
            );
            let started = Instant::now();
            let mut sizing = size_switches(&design, &corners, &tables)?;
            eprintln!(
                "switches: {} throws sized in {:.1} s",
                sizing.switches.throw.len(),
                started.elapsed().as_secs_f64()
            );
            let started = Instant::now();
            let comparator_note = add_comparator(
                &mut sizing,
                &design,
                &corners,
                &tables,
                &pelgroms,
                offset_row_mv,
                agreement_max,
            )?;
            progress(&comparator_note, started);
            let comparator_f = sizing.comparator()?.input_load_f()?;
            let crossings = Crossings {
                corners: &crossings,
                tables: &crossing_tables,
            };
            let started = Instant::now();
            let ota_note = add_ota(&mut sizing, &design, &corners, &tables, &crossings, &rows, comparator_f)?;
            progress(&ota_note, started);
            write_atomic(&out, sizing.to_text()?.as_bytes())?;
            print!("{}{}{}", borlet::size::report(&sizing), comparator_note, ota_note);
            Ok(())
        }
        Command::Netlist { sizing, out } => {
            let sizing = Sizing::load(&sizing)?;
            let cells = [
                block::switches(&sizing),
                block::ota(sizing.ota()?)?,
                block::comparator(sizing.comparator()?)?,
            ];
            let mut texts = Vec::new();
            for cell in &cells {
                texts.push((cell.name.clone(), netlist::write_block(cell, &sizing.kit)?));
            }
            for (name, text) in texts {
                write_atomic(&out.join(format!("{}.spice", name)), text.as_bytes())?;
            }
            Ok(())
        }
        Command::Bias { sizing, out } => {
            let sizing = Sizing::load(&sizing)?;
            write_atomic(&out, netlist::bias_parameters(&sizing)?.as_bytes())
        }
        Command::Cells { sizing, out } => {
            let sizing = Sizing::load(&sizing)?;
            let cell = block::switches(&sizing);
            write_atomic(&out, tile::cell_parameters(&cell).as_bytes())
        }
        Command::Tile { sizing, cells, out } => {
            let sizing = Sizing::load(&sizing)?;
            let cell = block::switches(&sizing);
            let library = tile::tile_switches(&cell, &cells)?;
            tile::save(&library, &out.join(format!("{}.gds", cell.name)))
        }
        Command::Agree {
            bench,
            sizing,
            log,
            corner,
        } => {
            let sizing = Sizing::load(&sizing)?;
            let log = match log {
                Some(path) => path,
                None => PathBuf::from(
                    std::env::var("SIGNOFF_DIR").map_err(|_| Error("SIGNOFF_DIR is not set; give --log".into()))?,
                )
                .join("run.log"),
            };
            let corner = match corner {
                Some(name) => name,
                None => std::env::var("SIGNOFF_CORNER")
                    .map_err(|_| Error("SIGNOFF_CORNER is not set; give --corner".into()))?,
            };
            let text = std::fs::read_to_string(&log).map_err(|error| Error(format!("{}: {}", log.display(), error)))?;
            match bench.as_str() {
                "switch_ron" => {
                    for (throw, ratio) in agree::switch_ron_ratios(&sizing, &corner, &text)? {
                        println!("{}_ron_per_predicted = {:.6}", throw, ratio);
                        println!("ron_per_predicted = {:.6}", ratio);
                    }
                    Ok(())
                }
                "ota_ac" => {
                    for (name, ratio) in agree::ota_ac_ratios(&sizing, &corner, &text)? {
                        println!("{} = {:.6}", name, ratio);
                    }
                    Ok(())
                }
                "comparator_offset" => {
                    for (name, ratio) in agree::comparator_offset_ratios(&sizing, &corner, &text)? {
                        println!("{} = {:.6}", name, ratio);
                    }
                    Ok(())
                }
                other => Err(Error(format!("no prediction to compare for bench '{}'", other))),
            }
        }
    }
}

// The first clause of a search's note counts its candidates
fn progress(note: &str, started: Instant) {
    let count = note.split(';').next().unwrap_or(note).trim_end();
    eprintln!("{} in {:.1} s", count, started.elapsed().as_secs_f64());
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("borlet: {}", error);
            ExitCode::FAILURE
        }
    }
}
