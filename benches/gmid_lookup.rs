// ==============================================================================
// gmid_lookup.rs  Table lookups against ngspice operating points
// ==============================================================================
// Run by `make bench` after `make tables`.

use std::hint::black_box;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

use cotilo::gmid::sweep;
use cotilo::gmid::table::{self, Bias};

const LOOKUPS: usize = 1_000_000;
const OPERATING_POINTS: usize = 5_000;

// Fixed-seed generator, so every run asks for the same points
struct Lcg(u64);

impl Lcg {
    fn next(&mut self) -> f64 {
        self.0 = self.0.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        (self.0 >> 11) as f64 / (1u64 << 53) as f64
    }
}

// One ngspice, models loaded once, `count` operating points of one nfet at stepped gate
// voltages. Returns the wall time in seconds.
fn ngspice_seconds(dir: &Path, models: &Path, count: usize) -> f64 {
    let deck = format!(
        "* operating points for the lookup benchmark\n\
         .lib {} tt\n\
         VG  g  0  0.5\n\
         VD  d  0  0.6\n\
         XM  d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5\n\
         .control\n\
         set num_threads=1\n\
         set k = 0\n\
         while $k < {count}\n\
         \x20 let vg = 0.3 + $k * 0.001\n\
         \x20 alter vg dc = $&vg\n\
         \x20 op\n\
         \x20 destroy all\n\
         \x20 let next = $k + 1\n\
         \x20 set k = \"$&next\"\n\
         end\n\
         .endc\n\
         .end\n",
        models.display()
    );
    let name = format!("ops_{count}.sp");
    std::fs::write(dir.join(&name), deck).unwrap();
    let start = Instant::now();
    let output = Command::new("ngspice")
        .args(["-b", &name])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let seconds = start.elapsed().as_secs_f64();
    let log = String::from_utf8_lossy(&output.stdout);
    let runs = log.matches("Doing analysis at TEMP").count();
    assert!(output.status.success() && runs == count, "{name}: {runs} of {count} operating points ran");
    seconds
}

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let table = table::open(&root.join("build/gmid"), "nfet_01v8_lvt", "tt")
        .unwrap_or_else(|error| panic!("{error}; run `make tables` first"));

    // Lookups
    let mut random = Lcg(0x5eed);
    let biases: Vec<Bias> = (0..LOOKUPS)
        .map(|_| Bias {
            temp_c: 27.0,
            l_um:   0.5,
            vsb_v:  random.next(),
            vgs_v:  0.2 + 1.2 * random.next(),
            vds_v:  0.05 + 1.35 * random.next(),
        })
        .collect();
    let start = Instant::now();
    let mut sum = 0.0;
    for bias in &biases {
        sum += black_box(table.at(black_box(bias)).unwrap()).gm_id_per_v;
    }
    let lookup_seconds = start.elapsed().as_secs_f64();
    black_box(sum);
    let lookups_per_s = LOOKUPS as f64 / lookup_seconds;

    // Operating points; the difference of two runs removes the model load
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let models = sweep::models_path(Path::new(&pdk_root), "sky130A");
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("gmid_bench");
    std::fs::create_dir_all(&dir).unwrap();
    let one = ngspice_seconds(&dir, &models, 1);
    let many = ngspice_seconds(&dir, &models, 1 + OPERATING_POINTS);
    let ops_per_s = OPERATING_POINTS as f64 / (many - one);

    println!("gm/ID lookups against ngspice operating points, nfet_01v8_lvt at tt, one thread");
    println!("  lookups              {LOOKUPS:>9}  in {lookup_seconds:8.3} s  {lookups_per_s:>12.0} per s");
    println!(
        "  operating points     {OPERATING_POINTS:>9}  in {:8.3} s  {ops_per_s:>12.1} per s",
        many - one
    );
    println!("  one ngspice with one operating point, model load included: {one:.2} s");
    println!("  ratio, lookups per operating point: {:.0}", lookups_per_s / ops_per_s);
}
