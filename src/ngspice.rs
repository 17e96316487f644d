// ==============================================================================
// ngspice.rs  Figures read from ngspice output
// ==============================================================================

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
        .ok_or(format!("{name} is not a number: {text:?}"))
}
