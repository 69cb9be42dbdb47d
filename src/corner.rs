use serde::Deserialize;
use std::path::Path;

use crate::error::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Speed {
    Typical,
    Fast,
    Slow,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub pmos: Speed,
    pub nmos: Speed,
    pub vdd: f64,
    pub temperature: f64,
    pub role: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    corner: Vec<Corner>,
}

pub fn load(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::io(path, e))?;
    let file: CornerFile = toml::from_str(&text).map_err(|e| Error::Description {
        path: path.to_path_buf(),
        message: e.to_string(),
    })?;
    Ok(file.corner)
}

pub fn find<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner> {
    corners
        .iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| Error::Kit(format!("no corner named {}", name)))
}
