use std::collections::BTreeMap;
use std::fmt::Write as _;

/// A report of one record a cell: its title line, a note, and each cell's
/// record headed by `## CELL`, in the cells' order.
pub fn join(title: &str, note: &str, records: &BTreeMap<String, String>) -> String {
    let mut out = String::new();
    writeln!(out, "{}", title).unwrap();
    writeln!(out).unwrap();
    writeln!(out, "{}", note).unwrap();
    for record in records.values() {
        writeln!(out).unwrap();
        out.push_str(record);
    }
    out
}

/// A report's records by cell, each as written with one closing newline.
pub fn split(text: &str, title: &str) -> Result<BTreeMap<String, String>, String> {
    if text.lines().next() != Some(title) {
        return Err(format!("the report does not open with {:?}", title));
    }
    let mut starts: Vec<usize> = text.match_indices("\n## ").map(|(at, _)| at + 1).collect();
    starts.push(text.len());
    let mut records = BTreeMap::new();
    for pair in starts.windows(2) {
        let record = &text[pair[0]..pair[1]];
        let heading = record.lines().next().unwrap_or("");
        let cell = heading.strip_prefix("## ").map(str::trim).unwrap_or("");
        if cell.is_empty() || cell.contains(char::is_whitespace) {
            return Err(format!("record heading {:?} is not a cell name", heading));
        }
        if records.insert(cell.to_string(), format!("{}\n", record.trim_end_matches('\n'))).is_some() {
            return Err(format!("the report has two records of {}", cell));
        }
    }
    if records.is_empty() {
        return Err("the report has no record".into());
    }
    Ok(records)
}

/// The report with one cell's record put in, in place of any record of
/// that cell; the other records are kept as written, and a report that does
/// not split fails rather than being written over.
pub fn put(report: Option<&str>, title: &str, note: &str, cell: &str, record: &str) -> Result<String, String> {
    let mut records = match report {
        Some(text) => split(text, title)?,
        None => BTreeMap::new(),
    };
    records.insert(cell.to_string(), record.to_string());
    Ok(join(title, note, &records))
}

/// The sha256 of a cell's group as the library writes it, the key of that
/// cell's record.
pub fn cell_digest(library_text: &str, cell: &str) -> Result<String, String> {
    use sha2::{Digest, Sha256};
    let groups = crate::liberty::write::cell_groups(library_text)?;
    let group = groups.get(cell).ok_or_else(|| format!("the library has no cell {}", cell))?;
    Ok(crate::kit::hex(&Sha256::digest(group.as_bytes())))
}

/// The report file's text, none where it does not exist yet.
pub fn read_existing(path: &std::path::Path) -> crate::error::Result<Option<String>> {
    match std::fs::read_to_string(path) {
        Ok(text) => Ok(Some(text)),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(None),
        Err(error) => Err(crate::error::Error::io(path, error)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn records_go_in_by_cell_whatever_the_order() {
        let a = "## a\n\nfirst\n";
        let b = "## b\n\nsecond\n";
        let ab = put(Some(&put(None, "# T", "note", "a", a).unwrap()), "# T", "note", "b", b).unwrap();
        let ba = put(Some(&put(None, "# T", "note", "b", b).unwrap()), "# T", "note", "a", a).unwrap();
        assert_eq!(ab, ba);
        assert_eq!(ab, "# T\n\nnote\n\n## a\n\nfirst\n\n## b\n\nsecond\n");
        let replaced = put(Some(&ab), "# T", "note", "a", "## a\n\nnew\n").unwrap();
        assert_eq!(split(&replaced, "# T").unwrap()["a"], "## a\n\nnew\n");
        assert_eq!(split(&replaced, "# T").unwrap()["b"], b);
    }

    #[test]
    fn a_report_that_does_not_split_fails() {
        assert!(split("# Other\n\n## a\n", "# T").is_err());
        assert!(split("# T\n\nnote\n", "# T").is_err());
        assert!(split("# T\n\n## two words\n", "# T").is_err());
        assert!(split("# T\n\n## a\nx\n## a\ny\n", "# T").is_err());
        assert!(put(Some("no title\n"), "# T", "note", "a", "## a\n").is_err());
    }
}
