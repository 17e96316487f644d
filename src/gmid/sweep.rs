// ==============================================================================
// sweep.rs  ngspice sweep decks and their conversion to tables
// ==============================================================================

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use super::grid::{snap, Grid, GridDevice, Polarity, CORNERS};
use super::table::{self, Axes, Table};

// Operating-point figures saved for every device, in this order. The model's cgg holds only
// the intrinsic charge, so the overlap capacitances are saved and added to it.
pub const FIGURES: [&str; 9] = ["id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo"];
const PER_LENGTH: usize = FIGURES.len();

// Scale and bias columns that open every row of a raw file
const BIAS_VECTORS: [&str; 5] = ["v-sweep", "temp_c", "v(g)", "v(d)", "v(b)"];

pub fn models_path(pdk_root: &Path, kit: &str) -> PathBuf {
    pdk_root.join(kit).join("libs.tech/combined/sky130.lib.spice")
}

fn instance(device_index: usize, length_index: usize) -> String {
    format!("xd{device_index}l{length_index}")
}

fn vectors(grid: &Grid, device_index: usize) -> Vec<String> {
    let device = &grid.devices[device_index];
    let model = device.model().name();
    let mut names: Vec<String> = BIAS_VECTORS[1..].iter().map(|name| name.to_string()).collect();
    for length_index in 0..device.lengths_um.len() {
        for figure in FIGURES {
            names.push(format!("@m.{}.m{model}[{figure}]", instance(device_index, length_index)));
        }
    }
    names
}

fn raw_file(device: &GridDevice) -> String {
    format!("{}.dat", device.name)
}

// ------------------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------------------

// Every device and length is one instance on shared gate, drain and body nodes, so one dc
// sweep of VG and VD covers them all and the models are loaded once for the corner. Pfet
// terminals are mirrored about their grounded source.
pub fn deck(grid: &Grid, corner: &str, models: &Path, grid_source: &str) -> String {
    let sweep = &grid.sweep;
    let mut out = String::new();
    let _ = writeln!(out, "* gmid_{corner}.sp  gm/ID sweep of the kit's devices at {corner}");
    let _ = writeln!(out, "* Written by `cotilo tables` from {grid_source}.");
    let _ = writeln!(out, ".lib {} {corner}", models.display());
    out.push_str(
        "\n\
         * shared bias\n\
         VG    g    0    0\n\
         VD    d    0    0\n\
         VB    b    0    0\n\
         EDP   dp   0    d  0  -1\n\
         EBP   bp   0    b  0  -1\n",
    );

    for (device_index, device) in grid.devices.iter().enumerate() {
        let model = device.model();
        let _ = writeln!(out, "\n* {}, W = {} um", device.name, device.w_um);
        let _ = writeln!(out, "VS{device_index}   g{device_index}   g    {}", device.vgs_min_v);
        let (gate, drain, body) = match model.polarity {
            Polarity::N => (format!("g{device_index}"), "d", "b"),
            Polarity::P => {
                let _ = writeln!(out, "EG{device_index}   gp{device_index}  0    g{device_index} 0  -1");
                (format!("gp{device_index}"), "dp", "bp")
            }
        };
        for (length_index, length) in device.lengths_um.iter().enumerate() {
            let _ = writeln!(
                out,
                "{} {drain} {gate} 0 {body} {} W={} L={length}",
                instance(device_index, length_index),
                model.name(),
                device.w_um
            );
        }
    }

    let list = |values: &[f64]| values.iter().map(|v| snap(*v).to_string()).collect::<Vec<_>>();
    let saves: Vec<String> = (0..grid.devices.len())
        .flat_map(|index| vectors(grid, index).into_iter().skip(4))
        .collect();
    let vds_max = snap(sweep.vds_max_v);
    let _ = write!(
        out,
        "\n\
         .control\n\
         set num_threads=1\n\
         set wr_vecnames\n\
         set wr_singlescale\n\
         set appendwrite\n\
         save v(g) v(d) v(b) {saves}\n\
         \n\
         * every temperature and body bias on the one loaded circuit\n\
         foreach t {temps}\n\
         \x20 option temp = $t\n\
         \x20 foreach vsb {vsb}\n\
         \x20   alter vb dc = -$vsb\n\
         \x20   echo \"gmid: sweep at $t C, vsb $vsb V\"\n\
         \x20   dc vg 0 {span} {vgs_step} vd {vds_min} {vds_max} {vds_step}\n\
         \x20   let temp_c = 0*v(g) + $t\n",
        saves = saves.join(" "),
        temps = list(&sweep.temps_c).join(" "),
        vsb = list(&sweep.vsb_v).join(" "),
        span = snap(sweep.vgs_span_v),
        vgs_step = snap(sweep.vgs_step_v),
        vds_min = snap(sweep.vds_min_v),
        vds_step = snap(sweep.vds_step_v),
    );
    for (device_index, device) in grid.devices.iter().enumerate() {
        let _ = writeln!(
            out,
            "    wrdata {} {}",
            raw_file(device),
            vectors(grid, device_index).join(" ")
        );
    }
    out.push_str(
        "    destroy all\n\
         \x20 end\n\
         end\n\
         .endc\n\
         .end\n",
    );
    out
}

// ------------------------------------------------------------------------------
// Conversion
// ------------------------------------------------------------------------------

// One raw wrdata file of a device into its table. Every block of the file repeats the
// vector names, which must be exactly those the deck asked for.
pub fn convert(
    grid: &Grid,
    device_index: usize,
    corner: &str,
    raw_path: &Path,
) -> Result<Table, String> {
    let device = &grid.devices[device_index];
    let file = raw_path.display().to_string();
    let text = std::fs::read_to_string(raw_path)
        .map_err(|error| format!("{file}: cannot read the sweep output: {error}"))?;

    let mut expected: Vec<String> = vec![BIAS_VECTORS[0].to_string()];
    expected.extend(vectors(grid, device_index));
    let axes = Axes {
        temps_c:    grid.sweep.temps_c.iter().map(|v| snap(*v)).collect(),
        lengths_um: device.lengths_um.iter().map(|v| snap(*v)).collect(),
        vsb_v:      grid.sweep.vsb_v.iter().map(|v| snap(*v)).collect(),
        vgs_v:      grid.vgs_values(device),
        vds_v:      grid.vds_values(),
    };
    let per_length = axes.temps_c.len() * axes.vsb_v.len() * axes.vds_v.len() * axes.vgs_v.len();
    let mut values: Vec<Option<[f64; 6]>> = vec![None; axes.len()];
    let mut rows = 0;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if words[0].parse::<f64>().is_err() {
            let found: Vec<String> = words.iter().map(|word| word.to_lowercase()).collect();
            if found != expected {
                return Err(format!(
                    "{file}:{number}: the vector names are not those the deck saved"
                ));
            }
            continue;
        }
        if words.len() != expected.len() {
            return Err(format!(
                "{file}:{number}: expected {} numbers, found {}",
                expected.len(),
                words.len()
            ));
        }
        let mut row = Vec::with_capacity(words.len());
        for word in &words {
            let value = word.parse::<f64>().ok().filter(|value| value.is_finite());
            row.push(value.ok_or(format!("{file}:{number}: {word:?} is not a finite number"))?);
        }

        let place = |axis: &[f64], value: f64, name: &str| {
            axis.iter().position(|v| (v - value).abs() < 1e-6).ok_or(format!(
                "{file}:{number}: {name} = {value} is not on the grid"
            ))
        };
        let temp = place(&axes.temps_c, row[1], "temperature")?;
        let vgs = place(&axes.vgs_v, snap(row[2] + device.vgs_min_v), "vgs")?;
        let vds = place(&axes.vds_v, snap(row[3]), "vds")?;
        let vsb = place(&axes.vsb_v, snap(-row[4]), "vsb")?;

        for length in 0..axes.lengths_um.len() {
            let start = 5 + PER_LENGTH * length;
            let figures = &row[start..start + PER_LENGTH];
            let [id, gm, gds, vth, vdsat, cgg, cgso, cgdo, cgbo] =
                [0, 1, 2, 3, 4, 5, 6, 7, 8].map(|k| figures[k]);
            let point = [
                id / device.w_um,
                gm / id,
                gm / gds,
                vth,
                vdsat,
                (cgg + cgso + cgdo + cgbo) * 1e15 / device.w_um,
            ];
            if point.iter().any(|value| !value.is_finite()) {
                return Err(format!(
                    "{file}:{number}: L = {} um gives ID = {id} A and gds = {gds} S, so gm/ID \
                     or gm/gds has no value",
                    axes.lengths_um[length]
                ));
            }
            let slot = axes.index(temp, length, vsb, vds, vgs);
            if values[slot].is_some() {
                return Err(format!("{file}:{number}: this bias point is written twice"));
            }
            values[slot] = Some(point);
        }
        rows += 1;
    }
    if rows != per_length {
        return Err(format!(
            "{file}: holds {rows} of the {per_length} bias points of the sweep (truncated)"
        ));
    }
    let values = values.into_iter().map(|value| value.expect("every point is counted")).collect();
    Ok(Table::new(corner, &device.name, device.w_um, axes, values))
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

pub struct Options {
    pub out:     PathBuf,
    pub corners: Vec<String>,
    pub jobs:    usize,
    pub models:  PathBuf,
    pub command: String,
    pub source:  String,
}

pub fn check_corners(corners: &[String]) -> Result<(), String> {
    for corner in corners {
        if !CORNERS.contains(&corner.as_str()) {
            return Err(format!(
                "unknown corner {corner:?}; the corners are {}",
                CORNERS.join(", ")
            ));
        }
    }
    if corners.is_empty() {
        return Err("no corner to run".to_string());
    }
    Ok(())
}

// One corner: its own folder, one ngspice, then one table per device. A table is written
// under a temporary name and renamed, so a failed run never leaves half a table.
pub fn run_corner(grid: &Grid, corner: &str, options: &Options) -> Result<Vec<PathBuf>, String> {
    let folder = options.out.join("run").join(corner);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)
            .map_err(|error| format!("{}: cannot clear: {error}", folder.display()))?;
    }
    std::fs::create_dir_all(&folder)
        .map_err(|error| format!("{}: cannot create: {error}", folder.display()))?;

    let deck_name = format!("gmid_{corner}.sp");
    let text = deck(grid, corner, &options.models, &options.source);
    std::fs::write(folder.join(&deck_name), text)
        .map_err(|error| format!("{}: cannot write the deck: {error}", folder.display()))?;

    crate::ngspice::run_batch(&folder, &deck_name)?;

    let mut written = Vec::new();
    for (device_index, device) in grid.devices.iter().enumerate() {
        let raw = folder.join(raw_file(device));
        let table = convert(grid, device_index, corner, &raw)?;
        let target = table::path(&options.out, &device.name, corner);
        let temporary = target.with_extension("tsv.partial");
        std::fs::write(&temporary, table.to_text(&options.command))
            .map_err(|error| format!("{}: cannot write: {error}", temporary.display()))?;
        std::fs::rename(&temporary, &target)
            .map_err(|error| format!("{}: cannot write: {error}", target.display()))?;
        // The raw output is several times the table's size.
        let _ = std::fs::remove_file(&raw);
        written.push(target);
    }
    Ok(written)
}

// Corners run side by side, `jobs` at a time. A failed corner does not stop the others,
// whose tables are kept; the failures are reported together at the end.
pub fn run(grid: &Grid, options: &Options) -> Result<Vec<PathBuf>, String> {
    check_corners(&options.corners)?;
    if !options.models.is_file() {
        return Err(format!("the kit's models are not at {}", options.models.display()));
    }
    std::fs::create_dir_all(&options.out)
        .map_err(|error| format!("{}: cannot create: {error}", options.out.display()))?;

    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<(usize, Result<Vec<PathBuf>, String>)>> = Mutex::new(Vec::new());
    let jobs = options.jobs.clamp(1, options.corners.len());
    let started = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..jobs {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(corner) = options.corners.get(index) else { break };
                eprintln!("tables: {corner} started");
                let clock = Instant::now();
                let result = run_corner(grid, corner, options);
                match &result {
                    Ok(paths) => eprintln!(
                        "tables: {corner} done, {} tables in {:.1} s",
                        paths.len(),
                        clock.elapsed().as_secs_f64()
                    ),
                    Err(_) => eprintln!("tables: {corner} failed"),
                }
                results.lock().expect("no worker panics").push((index, result));
            });
        }
    });
    eprintln!(
        "tables: {} in {:.1} s, {jobs} at a time",
        options.corners.join(", "),
        started.elapsed().as_secs_f64()
    );

    let mut results = results.into_inner().expect("no worker panics");
    results.sort_by_key(|(index, _)| *index);
    let mut written = Vec::new();
    let mut failures = Vec::new();
    for (index, result) in results {
        match result {
            Ok(paths) => written.extend(paths),
            Err(message) => failures.push(format!("{}: {message}", options.corners[index])),
        }
    }
    if failures.is_empty() {
        Ok(written)
    } else {
        Err(failures.join("\n"))
    }
}
