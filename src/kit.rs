use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use crate::corner::{Corner, Speed};
use crate::error::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Purpose {
    Nominal,
    Mismatch,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

impl Kit {
    /// Opens a kit under the PDK root. Only sky130A is known here.
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != "sky130A" {
            return Err(Error::Kit(format!("unknown kit {}: only sky130A is supported", name)));
        }
        let root = pdk_root.join(name);
        if !root.join("libs.tech/combined/sky130.lib.spice").is_file() {
            return Err(Error::Kit(format!("{} has no libs.tech/combined/sky130.lib.spice", root.display())));
        }
        Ok(Kit { name: name.to_string(), root })
    }

    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").map_err(|_| Error::Kit("PDK_ROOT is not set".into()))?;
        let name = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        Kit::open(Path::new(&pdk_root), &name)
    }

    pub fn model_library(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn cell_netlist(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }

    pub fn cell_lef(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    }

    pub fn reference_liberty(&self) -> PathBuf {
        self.root.join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    /// The one `.lib` line of a deck.
    pub fn lib_line(&self, corner: &Corner, purpose: Purpose) -> String {
        format!(".lib \"{}\" {}", self.model_library().display(), section(corner, purpose))
    }

    /// The `.subckt` block of a cell, as the kit's netlist has it.
    pub fn subckt(&self, cell: &str) -> Result<String> {
        let path = self.cell_netlist();
        let text = std::fs::read_to_string(&path).map_err(|e| Error::io(&path, e))?;
        extract_subckt(&text, cell)
            .ok_or_else(|| Error::Kit(format!("{} has no subcircuit {}", path.display(), cell)))
    }

    /// Cell area in square micrometres, from the LEF size.
    pub fn area(&self, cell: &str) -> Result<f64> {
        let path = self.cell_lef();
        let text = std::fs::read_to_string(&path).map_err(|e| Error::io(&path, e))?;
        lef_area(&text, cell).ok_or_else(|| Error::Kit(format!("{} has no SIZE for {}", path.display(), cell)))
    }

    /// SHA-256 over every model file that a section reads, in include order.
    pub fn model_digest(&self, section_name: &str) -> Result<String> {
        let library = self.model_library();
        let text = std::fs::read_to_string(&library).map_err(|e| Error::io(&library, e))?;
        let body = section_body(&text, section_name)
            .ok_or_else(|| Error::Kit(format!("{} has no section {}", library.display(), section_name)))?;
        let base = library.parent().unwrap().to_path_buf();
        let mut hasher = Sha256::new();
        hasher.update(text.as_bytes());
        let mut seen = BTreeSet::new();
        for include in includes(&body) {
            digest_file(&base.join(include), &mut hasher, &mut seen)?;
        }
        Ok(hex(&hasher.finalize()))
    }
}

/// The model section for a corner. Sky130 writes the pMOS letter first, so a
/// fast pMOS with a slow nMOS is `fs`.
pub fn section(corner: &Corner, purpose: Purpose) -> String {
    let letter = |speed: Speed| match speed {
        Speed::Typical => 't',
        Speed::Fast => 'f',
        Speed::Slow => 's',
    };
    let name = format!("{}{}", letter(corner.pmos), letter(corner.nmos));
    match purpose {
        Purpose::Nominal => name,
        Purpose::Mismatch => format!("{}_mm", name),
    }
}

pub fn extract_subckt(text: &str, cell: &str) -> Option<String> {
    let mut out = String::new();
    let mut inside = false;
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        if !inside && first == ".subckt" && words.next() == Some(cell) {
            inside = true;
        }
        if inside {
            out.push_str(line);
            out.push('\n');
            if first == ".ends" {
                return Some(out);
            }
        }
    }
    None
}

pub fn lef_area(text: &str, cell: &str) -> Option<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().ok()?;
                let height: f64 = height.parse().ok()?;
                return Some(width * height);
            }
            _ => {}
        }
    }
    None
}

fn section_body(text: &str, name: &str) -> Option<String> {
    let mut out = String::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", section] if *section == name => inside = true,
            [".endl", ..] if inside => return Some(out),
            _ if inside => {
                out.push_str(line);
                out.push('\n');
            }
            _ => {}
        }
    }
    None
}

fn includes(text: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            match words.next() {
                Some(word) if word.eq_ignore_ascii_case(".include") => {
                    words.next().map(|path| path.trim_matches(|c| c == '"' || c == '\'').to_string())
                }
                _ => None,
            }
        })
        .collect()
}

fn digest_file(path: &Path, hasher: &mut Sha256, seen: &mut BTreeSet<PathBuf>) -> Result<()> {
    if !seen.insert(path.to_path_buf()) {
        return Ok(());
    }
    let bytes = std::fs::read(path).map_err(|e| Error::io(path, e))?;
    hasher.update(path.to_string_lossy().as_bytes());
    hasher.update(&bytes);
    let text = String::from_utf8_lossy(&bytes);
    let base = path.parent().unwrap().to_path_buf();
    for include in includes(&text) {
        digest_file(&base.join(include), hasher, seen)?;
    }
    Ok(())
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{:02x}", byte)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(pmos: Speed, nmos: Speed) -> Corner {
        Corner { name: "x".into(), pmos, nmos, vdd: 1.8, temperature: 25.0, role: "global".into() }
    }

    #[test]
    fn skewed_corners_spell_pmos_first() {
        assert_eq!(section(&corner(Speed::Fast, Speed::Slow), Purpose::Nominal), "fs");
        assert_eq!(section(&corner(Speed::Slow, Speed::Fast), Purpose::Nominal), "sf");
        assert_eq!(section(&corner(Speed::Fast, Speed::Slow), Purpose::Mismatch), "fs_mm");
        assert_eq!(section(&corner(Speed::Typical, Speed::Typical), Purpose::Mismatch), "tt_mm");
    }

    #[test]
    fn declared_corners_spell_as_the_kit() {
        let corners = crate::corner::load(Path::new("corners.toml")).unwrap();
        let spelled: Vec<String> = corners.iter().map(|c| section(c, Purpose::Nominal)).collect();
        assert_eq!(spelled, ["tt", "ff", "ss", "fs", "sf"]);
    }

    #[test]
    fn every_speed_pair_spells_pmos_then_nmos() {
        let speeds = [(Speed::Typical, 't'), (Speed::Fast, 'f'), (Speed::Slow, 's')];
        for (pmos, p) in speeds {
            for (nmos, n) in speeds {
                assert_eq!(section(&corner(pmos, nmos), Purpose::Nominal), format!("{}{}", p, n));
            }
        }
    }

    #[test]
    fn unknown_speed_word_is_an_error() {
        let folder = std::env::temp_dir().join(format!("ogsigma-speed-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("corners.toml");
        let corner = |pmos: &str| format!("[[corner]]\nname = \"x\"\npmos = \"{}\"\nnmos = \"slow\"\nvdd = 1.8\ntemperature = 25.0\nrole = \"global\"\n", pmos);
        std::fs::write(&path, corner("fast")).unwrap();
        assert_eq!(crate::corner::load(&path).unwrap()[0].pmos, Speed::Fast);
        std::fs::write(&path, corner("medium")).unwrap();
        let error = crate::corner::load(&path).unwrap_err().to_string();
        assert!(error.contains("medium"), "{}", error);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn kit_fs_section_slows_the_nmos() {
        // the kit's own parameter file for fs raises the nMOS threshold and cuts its mobility
        let kit = Kit::from_env().unwrap();
        let path = kit.root.join("libs.tech/combined/continuous/parameters_fet_fs.spice");
        let text = std::fs::read_to_string(path).unwrap();
        let value = |name: &str| -> f64 {
            let line = text.lines().find(|line| line.contains(&format!("{} =", name))).unwrap();
            let inner = line.split('{').nth(1).unwrap().split('}').next().unwrap();
            let factor = inner.split("corner_factor*").nth(1).unwrap();
            factor.parse().unwrap()
        };
        assert!(value("sw_vth0_sky130_fd_pr__nfet_01v8") > 0.0);
        assert!(value("sw_u0_sky130_fd_pr__nfet_01v8") < 0.0);
    }

    #[test]
    fn unknown_kit_is_refused() {
        let error = Kit::open(Path::new("/opt/pdk"), "nokit").unwrap_err();
        assert!(error.to_string().contains("nokit"));
    }

    #[test]
    fn subckt_and_area_of_dfrtp_2() {
        let kit = Kit::from_env().unwrap();
        let text = kit.subckt("sky130_fd_sc_hd__dfrtp_2").unwrap();
        assert!(text.starts_with(".subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q"));
        assert_eq!(text.lines().filter(|line| line.starts_with('X')).count(), 30);
        assert!(kit.subckt("nokit_cell").is_err());
        let area = kit.area("sky130_fd_sc_hd__dfrtp_2").unwrap();
        assert!((area - 9.66 * 2.72).abs() < 1e-9);
    }

    #[test]
    fn model_digest_covers_the_section() {
        let kit = Kit::from_env().unwrap();
        let tt = kit.model_digest("tt").unwrap();
        let fs = kit.model_digest("fs").unwrap();
        assert_ne!(tt, fs);
        assert!(kit.model_digest("nokit").is_err());
    }
}
