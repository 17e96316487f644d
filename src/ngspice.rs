// ==============================================================================
// ngspice.rs  Batch runs of ngspice and their figures
// ==============================================================================

use std::path::Path;
use std::process::{Command, Stdio};

// The last value printed as `name = number`. A missing line, a word or a value that is not
// finite is an error, never a zero.
pub fn figure(log: &str, name: &str) -> Result<f64, String> {
    let prefix = format!("{name} =");
    let line = log
        .lines()
        .rev()
        .find(|line| line.trim_start().starts_with(&prefix))
        .ok_or(format!("no {name} line in the ngspice output"))?;
    let text = line.split('=').nth(1).unwrap_or("").trim();
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("{name} is not a number: {}", crate::files::excerpt(text)))
}

// One batch run of a deck in its folder, one thread. The output goes to ngspice.log there
// and is returned. A failed run or an `Error` line in the log is an error.
pub fn run_batch(folder: &Path, deck_name: &str) -> Result<String, String> {
    let log_path = folder.join("ngspice.log");
    let log_file = log_path.display().to_string();
    let log = std::fs::File::create(&log_path).map_err(|error| format!("{log_file}: {error}"))?;
    let status = Command::new("ngspice")
        .args(["-b", deck_name])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone().map_err(|error| error.to_string())?)
        .stderr(log)
        .status()
        .map_err(|error| format!("cannot start ngspice ({error}); it must be on PATH"))?;
    if !status.success() {
        return Err(format!("ngspice failed ({status}), see {log_file}"));
    }
    let text = std::fs::read_to_string(&log_path)
        .map_err(|error| format!("{log_file}: cannot read the ngspice log: {error}"))?;
    if let Some(line) = text.lines().find(|line| line.trim_start().starts_with("Error")) {
        return Err(format!("ngspice reported `{}`, see {log_file}", line.trim()));
    }
    Ok(text)
}
