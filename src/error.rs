use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub enum Error {
    Io { path: PathBuf, source: std::io::Error },
    Description { path: PathBuf, message: String },
    Kit(String),
    Liberty(crate::liberty::read::ReadError),
    Deck(String),
    Run { deck: PathBuf, message: String },
    Measure { deck: PathBuf, message: String },
    Search(String),
    /// a fragment that merge refuses, at the line and column of the fault where one is known
    Merge { fragment: Option<PathBuf>, at: Option<(usize, usize)>, message: String },
    /// the pool refused a slot after another run failed
    Stopped,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn io(path: &Path, source: std::io::Error) -> Error {
        Error::Io { path: path.to_path_buf(), source }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Io { path, source } => write!(f, "{}: {}", path.display(), source),
            Error::Description { path, message } => write!(f, "{}: {}", path.display(), message),
            Error::Kit(message) => write!(f, "kit: {}", message),
            Error::Liberty(error) => write!(f, "{}", error),
            Error::Deck(message) => write!(f, "deck: {}", message),
            Error::Run { deck, message } => write!(f, "{}: {}", deck.display(), message),
            Error::Measure { deck, message } => write!(f, "{}: {}", deck.display(), message),
            Error::Search(message) => write!(f, "search: {}", message),
            Error::Merge { fragment: Some(path), at: Some((line, column)), message } => write!(f, "merge: {}:{}:{}: {}", path.display(), line, column, message),
            Error::Merge { fragment: Some(path), at: None, message } => write!(f, "merge: {}: {}", path.display(), message),
            Error::Merge { fragment: None, message, .. } => write!(f, "merge: {}", message),
            Error::Stopped => write!(f, "the worker pool stopped after a failed run"),
        }
    }
}

impl std::error::Error for Error {}

impl From<crate::liberty::read::ReadError> for Error {
    fn from(error: crate::liberty::read::ReadError) -> Error {
        Error::Liberty(error)
    }
}
