// ==============================================================================
// files.rs  Reading text and writing outputs whole
// ==============================================================================

use std::path::{Path, PathBuf};

#[derive(Debug)]
pub enum ReadFailure {
    Io(std::io::Error),
    NotUtf8 { line: usize, column: usize },
}

impl std::fmt::Display for ReadFailure {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            ReadFailure::Io(error) => write!(f, "cannot read: {error}"),
            ReadFailure::NotUtf8 { line, column } => write!(f, "not UTF-8 text at line {line}, column {column}"),
        }
    }
}

impl ReadFailure {
    pub fn line(&self) -> Option<usize> {
        match self {
            ReadFailure::Io(_) => None,
            ReadFailure::NotUtf8 { line, .. } => Some(*line),
        }
    }

    // For a message whose file name already carries the line
    pub fn without_line(&self) -> String {
        match self {
            ReadFailure::Io(error) => format!("cannot read: {error}"),
            ReadFailure::NotUtf8 { column, .. } => format!("not UTF-8 text at column {column}"),
        }
    }
}

// The file as text; a byte that is not UTF-8 is placed by line and column
pub fn read(path: &Path) -> Result<String, ReadFailure> {
    let bytes = std::fs::read(path).map_err(ReadFailure::Io)?;
    String::from_utf8(bytes).map_err(|error| {
        let good = &error.as_bytes()[..error.utf8_error().valid_up_to()];
        let line = good.iter().filter(|&&byte| byte == b'\n').count() + 1;
        let start = good.iter().rposition(|&byte| byte == b'\n').map_or(0, |at| at + 1);
        let column = String::from_utf8_lossy(&good[start..]).chars().count() + 1;
        ReadFailure::NotUtf8 { line, column }
    })
}

// As read, with the file named in the message
pub fn read_text(path: &Path) -> Result<String, String> {
    read(path).map_err(|failure| format!("{}: {failure}", path.display()))
}

// Writes every file or none. Each text goes to a hidden sibling first; the renames follow
// only when every sibling is written, and a destination that is a folder stops the lot
// before anything is written.
pub fn write_all(files: &[(PathBuf, String)]) -> Result<(), String> {
    check_destinations(files.iter().map(|(path, _)| path.as_path()))?;

    let mut staged: Vec<(PathBuf, &Path)> = Vec::new();
    let mut failure = None;
    for (path, text) in files {
        let stage = stage_path(path);
        let written = path
            .parent()
            .filter(|parent| !parent.as_os_str().is_empty())
            .map_or(Ok(()), std::fs::create_dir_all)
            .and_then(|()| std::fs::write(&stage, text));
        match written {
            Ok(()) => staged.push((stage, path)),
            Err(error) => {
                let _ = std::fs::remove_file(&stage);
                failure = Some(format!("{}: cannot write: {error}", path.display()));
                break;
            }
        }
    }
    if let Some(message) = failure {
        for (stage, _) in &staged {
            let _ = std::fs::remove_file(stage);
        }
        return Err(message);
    }

    for (index, (stage, path)) in staged.iter().enumerate() {
        if let Err(error) = std::fs::rename(stage, path) {
            for (left, _) in &staged[index..] {
                let _ = std::fs::remove_file(left);
            }
            return Err(format!("{}: cannot write: {error}", path.display()));
        }
    }
    Ok(())
}

// Refuses a destination that cannot be written, before a long run spends its time
pub fn check_destinations<'a>(paths: impl IntoIterator<Item = &'a Path>) -> Result<(), String> {
    for path in paths {
        if let Some(reason) = unwritable(path) {
            return Err(format!("{}: {reason}, so nothing was written", path.display()));
        }
    }
    Ok(())
}

// Why the file cannot be written, if it cannot. A folder that exists is tried with the
// staging file that write_all uses, which is removed at once, because some folders (/proc)
// refuse new files to every user.
pub fn unwritable(path: &Path) -> Option<String> {
    if path.is_dir() {
        return Some("is a folder".to_string());
    }
    let mut parent = path.parent();
    while let Some(folder) = parent.filter(|folder| !folder.as_os_str().is_empty()) {
        if folder.exists() && !folder.is_dir() {
            return Some(format!("cannot write, because {} is a file", folder.display()));
        }
        parent = folder.parent();
    }
    let folder = path.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
    if !folder.is_dir() {
        return None;
    }
    let stage = stage_path(path);
    match std::fs::OpenOptions::new().write(true).create_new(true).open(&stage) {
        Ok(_) => {
            let _ = std::fs::remove_file(&stage);
            None
        }
        Err(error) if error.kind() == std::io::ErrorKind::AlreadyExists => None,
        Err(error) => Some(format!("cannot write in {} ({error})", folder.display())),
    }
}

// A text quoted in a message: a long one by its first 32 characters and its length
pub fn excerpt(text: &str) -> String {
    const SHOWN: usize = 32;
    let count = text.chars().count();
    if count <= SHOWN + 8 {
        format!("`{text}`")
    } else {
        let prefix: String = text.chars().take(SHOWN).collect();
        format!("`{prefix}...` ({count} characters)")
    }
}

fn stage_path(path: &Path) -> PathBuf {
    let name = path.file_name().map_or_else(String::new, |name| name.to_string_lossy().into_owned());
    path.with_file_name(format!(".{name}.partial"))
}

// ------------------------------------------------------------------------------
// Unit tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("cotilo_files_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn every_file_is_written() {
        let dir = scratch("all");
        let files = vec![(dir.join("a/one.txt"), "1".to_string()), (dir.join("a/two.txt"), "2".to_string())];
        write_all(&files).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join("a/one.txt")).unwrap(), "1");
        assert_eq!(std::fs::read_to_string(dir.join("a/two.txt")).unwrap(), "2");
        assert_eq!(std::fs::read_dir(dir.join("a")).unwrap().count(), 2);
    }

    #[test]
    fn a_folder_in_the_way_writes_nothing_in_either_order() {
        for blocked_first in [true, false] {
            let dir = scratch(if blocked_first { "first" } else { "last" });
            std::fs::create_dir_all(dir.join("blocked.txt")).unwrap();
            let mut files = vec![(dir.join("blocked.txt"), "x".to_string()), (dir.join("free.txt"), "y".to_string())];
            if !blocked_first {
                files.reverse();
            }
            let message = write_all(&files).unwrap_err();
            assert!(message.contains("blocked.txt: is a folder"), "{message}");
            let left: Vec<_> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name()).collect();
            assert_eq!(left, vec![std::ffi::OsString::from("blocked.txt")]);
        }
    }

    #[test]
    fn a_file_in_place_of_a_folder_writes_nothing() {
        let dir = scratch("parent");
        std::fs::write(dir.join("kd1s"), "").unwrap();
        let files = vec![(dir.join("free.txt"), "y".to_string()), (dir.join("kd1s/sizing.toml"), "x".to_string())];
        let message = write_all(&files).unwrap_err();
        assert!(message.contains("is a file"), "{message}");
        assert!(!dir.join("free.txt").exists());
    }

    #[test]
    fn a_folder_that_takes_no_file_is_named() {
        let dir = scratch("unwritable");
        assert_eq!(unwritable(&dir.join("free.txt")), None);
        assert_eq!(unwritable(&dir), Some("is a folder".to_string()));
        assert!(!dir.join(".free.txt.partial").exists());
        if Path::new("/proc/version").is_file() {
            let reason = unwritable(Path::new("/proc/version")).expect("/proc takes no new file");
            assert!(reason.starts_with("cannot write in /proc ("), "{reason}");
        }
    }

    #[test]
    fn old_files_are_replaced_whole() {
        let dir = scratch("replace");
        std::fs::write(dir.join("one.txt"), "old").unwrap();
        write_all(&[(dir.join("one.txt"), "new".to_string())]).unwrap();
        assert_eq!(std::fs::read_to_string(dir.join("one.txt")).unwrap(), "new");
    }

    #[test]
    fn bad_byte_is_placed_by_line_and_column() {
        let dir = scratch("utf8");
        let path = dir.join("bad.toml");
        std::fs::write(&path, b"a = 1\nb = \"\xe9\"\n").unwrap();
        let message = read_text(&path).unwrap_err();
        assert!(message.ends_with("not UTF-8 text at line 2, column 6"), "{message}");
        let missing = read_text(&dir.join("none.toml")).unwrap_err();
        assert!(missing.contains("none.toml: cannot read"), "{missing}");
    }
}
