use std::borrow::Cow;
use std::fmt;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1};
use nom::combinator::{recognize, value};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::{IResult, Parser};

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

/// The library's `normalized_driver_waveform`; when there are several, the first one.
#[derive(Debug, Clone, PartialEq)]
pub struct DriverWaveform {
    pub name: Option<String>,
    /// Input transitions in seconds.
    pub transitions: Vec<f64>,
    /// Normalized voltages, 0 to 1.
    pub voltages: Vec<f64>,
    /// Seconds from the start of the edge, `times[transition][voltage]`.
    pub times: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library_name: String,
    /// Seconds per Liberty time unit.
    pub time_unit: f64,
    /// Farads per Liberty capacitance unit.
    pub capacitance_unit: f64,
    /// Volts per Liberty voltage unit.
    pub voltage_unit: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    /// 1.0 when the library leaves it out.
    pub slew_derate_from_library: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub default_operating_conditions: Option<String>,
    pub operating_conditions: Vec<OperatingConditions>,
    pub driver_waveform: Option<DriverWaveform>,
}

/// One timing table of a cell, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    /// The pin group holding the timing group.
    pub pin: String,
    pub related_pin: String,
    /// "combinational" when the timing group leaves it out.
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    /// The table group, such as cell_rise or fall_constraint.
    pub kind: String,
    pub template: String,
    /// Variables of the lu_table_template; none for "scalar".
    pub variables: Vec<String>,
    /// Seconds for a transition variable, farads for a capacitance variable.
    pub index_1: Vec<f64>,
    /// Empty for a one-dimensional or scalar table.
    pub index_2: Vec<f64>,
    /// Seconds, `values[i1][i2]`. A one-dimensional table has one single-entry row per
    /// index_1 entry, and a scalar table has one row with one entry.
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub header: Header,
    pub cell: String,
    pub tables: Vec<Table>,
}

#[derive(Debug)]
pub enum ReadError {
    Io { path: PathBuf, source: std::io::Error },
    Syntax { path: PathBuf, line: usize, column: usize, message: String },
    Missing { path: PathBuf, what: String },
    NoCell { path: PathBuf, cell: String },
}

impl fmt::Display for ReadError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ReadError::Io { path, source } => write!(f, "{}: {}", path.display(), source),
            ReadError::Syntax { path, line, column, message } => {
                write!(f, "{}:{}:{}: {}", path.display(), line, column, message)
            }
            ReadError::Missing { path, what } => write!(f, "{}: the library has no {}", path.display(), what),
            ReadError::NoCell { path, cell } => write!(f, "{}: the library has no cell {}", path.display(), cell),
        }
    }
}

impl std::error::Error for ReadError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            ReadError::Io { source, .. } => Some(source),
            _ => None,
        }
    }
}

pub fn read_header(path: &Path) -> Result<Header, ReadError> {
    let bytes = load(path)?;
    let reader = Reader::new(path, &bytes, None)?;
    let library = reader.parse()?;
    reader.header(&library)
}

pub fn read_cell_tables(path: &Path, cell: &str) -> Result<Vec<Table>, ReadError> {
    Ok(read_library(path, cell)?.tables)
}

/// Checks the syntax of a whole library held in memory; its cell groups are
/// only brace matched.
pub fn check_syntax(path: &Path, text: &str) -> Result<(), ReadError> {
    Reader::new(path, text.as_bytes(), None)?.parse().map(|_| ())
}

/// The header and the timing tables of one cell; every other cell group is only brace matched.
pub fn read_library(path: &Path, cell: &str) -> Result<Library, ReadError> {
    let bytes = load(path)?;
    let reader = Reader::new(path, &bytes, Some(cell))?;
    let library = reader.parse()?;
    let header = reader.header(&library)?;

    let mut cells = library.groups("cell");
    let Some(group) = cells.next() else {
        return Err(ReadError::NoCell { path: path.to_path_buf(), cell: cell.to_string() });
    };
    if let Some(again) = cells.next() {
        return Err(reader.syntax(again.at, format!("cell {cell} is defined twice")));
    }

    let tables = reader.tables(group, &library, &header)?;
    Ok(Library { header, cell: cell.to_string(), tables })
}

fn load(path: &Path) -> Result<Vec<u8>, ReadError> {
    std::fs::read(path).map_err(|source| ReadError::Io { path: path.to_path_buf(), source })
}

const TIME_UNITS: &[(&str, f64)] = &[("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15)];
const VOLTAGE_UNITS: &[(&str, f64)] = &[("V", 1.0), ("mV", 1e-3)];
const CAPACITANCE_UNITS: &[(&str, f64)] = &[("ff", 1e-15), ("pf", 1e-12), ("nf", 1e-9)];

const TABLE_KINDS: &[&str] = &[
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "rise_propagation",
    "fall_propagation",
    "retaining_rise",
    "retaining_fall",
    "retain_rise_slew",
    "retain_fall_slew",
    "ocv_sigma_cell_rise",
    "ocv_sigma_cell_fall",
    "ocv_sigma_rise_transition",
    "ocv_sigma_fall_transition",
    "ocv_sigma_rise_constraint",
    "ocv_sigma_fall_constraint",
];

struct Grid {
    template: String,
    variables: Vec<String>,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    values: Vec<Vec<f64>>,
}

struct Token<'a> {
    text: Cow<'a, str>,
    at: usize,
    quoted: bool,
}

enum Item<'a> {
    Simple { name: &'a str, value: Token<'a> },
    Complex { name: &'a str, at: usize, values: Vec<Token<'a>> },
    Group(Group<'a>),
}

struct Group<'a> {
    kind: &'a str,
    at: usize,
    names: Vec<Token<'a>>,
    items: Vec<Item<'a>>,
}

impl<'a> Group<'a> {
    fn name(&self) -> Option<&Token<'a>> {
        self.names.first()
    }

    fn simple(&self, wanted: &str) -> Option<&Token<'a>> {
        self.items.iter().rev().find_map(|item| match item {
            Item::Simple { name, value } if *name == wanted => Some(value),
            _ => None,
        })
    }

    fn complex(&self, wanted: &str) -> Option<(usize, &[Token<'a>])> {
        self.items.iter().rev().find_map(|item| match item {
            Item::Complex { name, at, values } if *name == wanted => Some((*at, values.as_slice())),
            _ => None,
        })
    }

    fn subgroups(&self) -> impl Iterator<Item = &Group<'a>> {
        self.items.iter().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        })
    }

    fn groups<'g>(&'g self, kind: &'g str) -> impl Iterator<Item = &'g Group<'a>> + 'g {
        self.subgroups().filter(move |group| group.kind == kind)
    }
}

// nom error with a message
struct Fault<'a> {
    rest: &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(rest: &'a str, kind: ErrorKind) -> Self {
        Fault { rest, message: format!("unexpected text ({})", kind.description()) }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Fault<'a>>;

fn fault<'a>(rest: &'a str, message: impl Into<String>) -> nom::Err<Fault<'a>> {
    nom::Err::Failure(Fault { rest, message: message.into() })
}

// lexemes
fn blank(input: &str) -> Parsed<'_, ()> {
    value((), many0_count(alt((multispace1, block_comment, line_comment, continuation)))).parse(input)
}

fn block_comment(input: &str) -> Parsed<'_, &str> {
    let (body, _) = tag("/*").parse(input)?;
    match take_until::<_, _, Fault>("*/").parse(body) {
        Ok((rest, text)) => Ok((&rest[2..], text)),
        Err(_) => Err(fault(input, "comment is not closed")),
    }
}

fn line_comment(input: &str) -> Parsed<'_, &str> {
    recognize((tag("//"), take_while(|c| c != '\n'))).parse(input)
}

fn continuation(input: &str) -> Parsed<'_, &str> {
    recognize((char('\\'), take_while(|c| c == ' ' || c == '\t' || c == '\r'), char('\n'))).parse(input)
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.').parse(input)
}

fn list_word(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | ';' | '{' | '}' | '"')).parse(input)
}

fn line_word(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !matches!(c, ';' | '\n' | '\r' | '{' | '}' | '"')).parse(input)
}

// drop backslash-newline inside a string, keep every other escape as written
fn join_lines(raw: &str) -> String {
    let mut text = String::with_capacity(raw.len());
    let mut rest = raw;
    while let Some(slash) = rest.find('\\') {
        text.push_str(&rest[..slash]);
        let after = &rest[slash + 1..];
        let gap = after.trim_start_matches([' ', '\t', '\r']);
        if let Some(next) = gap.strip_prefix('\n') {
            rest = next;
        } else {
            text.push('\\');
            let step = after.chars().next().map_or(0, char::len_utf8);
            text.push_str(&after[..step]);
            rest = &after[step..];
        }
    }
    text.push_str(rest);
    text
}

fn locate(bytes: &[u8], at: usize) -> (usize, usize) {
    let before = &bytes[..at.min(bytes.len())];
    let line = before.iter().filter(|&&b| b == b'\n').count() + 1;
    let start = before.iter().rposition(|&b| b == b'\n').map_or(0, |newline| newline + 1);
    let column = before[start..].iter().filter(|&&b| b & 0xC0 != 0x80).count() + 1;
    (line, column)
}

struct Reader<'a> {
    path: &'a Path,
    text: &'a str,
    cell: Option<&'a str>,
}

impl<'a> Reader<'a> {
    fn new(path: &'a Path, bytes: &'a [u8], cell: Option<&'a str>) -> Result<Reader<'a>, ReadError> {
        match std::str::from_utf8(bytes) {
            Ok(text) => Ok(Reader { path, text, cell }),
            Err(error) => {
                let (line, column) = locate(bytes, error.valid_up_to());
                Err(ReadError::Syntax { path: path.to_path_buf(), line, column, message: "text is not UTF-8".into() })
            }
        }
    }

    fn syntax(&self, at: usize, message: impl Into<String>) -> ReadError {
        let (line, column) = locate(self.text.as_bytes(), at);
        ReadError::Syntax { path: self.path.to_path_buf(), line, column, message: message.into() }
    }

    fn missing(&self, what: impl Into<String>) -> ReadError {
        ReadError::Missing { path: self.path.to_path_buf(), what: what.into() }
    }

    fn offset(&self, rest: &str) -> usize {
        self.text.len() - rest.len()
    }

    fn parse(&self) -> Result<Group<'a>, ReadError> {
        match self.library(self.text) {
            Ok((_, group)) => Ok(group),
            Err(nom::Err::Error(fault) | nom::Err::Failure(fault)) => {
                Err(self.syntax(self.offset(fault.rest), fault.message))
            }
            Err(nom::Err::Incomplete(_)) => Err(self.syntax(self.text.len(), "file ends early")),
        }
    }

    // syntax
    fn library(&self, input: &'a str) -> Parsed<'a, Group<'a>> {
        let (start, ()) = blank(input)?;
        let (rest, kind) = identifier(start).map_err(|_| fault(start, "expected a library group"))?;
        if kind != "library" {
            return Err(fault(start, "expected a library group"));
        }
        let (rest, ()) = blank(rest)?;
        let rest = rest.strip_prefix('(').ok_or_else(|| fault(rest, "expected '(' after library"))?;
        let (rest, names) = self.list(rest)?;
        let (rest, ()) = blank(rest)?;
        let body = rest.strip_prefix('{').ok_or_else(|| fault(rest, "expected '{' to open the library group"))?;
        let (rest, items) = self.body(body, start, true)?;

        let (rest, ()) = blank(rest)?;
        if !rest.is_empty() {
            return Err(fault(rest, "text after the end of the library group"));
        }
        Ok((rest, Group { kind, at: self.offset(start), names, items }))
    }

    fn body(&self, input: &'a str, opening: &'a str, top: bool) -> Parsed<'a, Vec<Item<'a>>> {
        let mut items = Vec::new();
        let mut rest = input;
        loop {
            rest = blank(rest)?.0;
            if let Some(after) = rest.strip_prefix('}') {
                return Ok((after, items));
            }
            if rest.is_empty() {
                return Err(fault(opening, "group is not closed"));
            }
            let (after, item) = self.statement(rest, top)?;
            items.extend(item);
            rest = after;
        }
    }

    fn statement(&self, input: &'a str, top: bool) -> Parsed<'a, Option<Item<'a>>> {
        let at = self.offset(input);
        let (rest, name) = identifier(input).map_err(|_| fault(input, "expected an attribute or a group"))?;
        let (rest, ()) = blank(rest)?;

        if let Some(rest) = rest.strip_prefix(':') {
            let (rest, ()) = blank(rest)?;
            let (rest, value) = self.line_value(rest)?;
            let (rest, ()) = blank(rest)?;
            let rest = rest.strip_prefix(';').unwrap_or(rest);
            return Ok((rest, Some(Item::Simple { name, value })));
        }

        let rest = rest.strip_prefix('(').ok_or_else(|| fault(rest, format!("expected ':' or '(' after {name}")))?;
        let (rest, values) = self.list(rest)?;
        let (rest, ()) = blank(rest)?;
        if let Some(body) = rest.strip_prefix('{') {
            if top && name == "cell" && !self.wanted(&values) {
                return Ok((self.skip(body, input)?, None));
            }
            let (rest, items) = self.body(body, input, false)?;
            return Ok((rest, Some(Item::Group(Group { kind: name, at, names: values, items }))));
        }
        let rest = rest.strip_prefix(';').unwrap_or(rest);
        Ok((rest, Some(Item::Complex { name, at, values })))
    }

    fn wanted(&self, names: &[Token]) -> bool {
        match (self.cell, names.first()) {
            (Some(cell), Some(name)) => name.text == cell,
            _ => false,
        }
    }

    fn list(&self, input: &'a str) -> Parsed<'a, Vec<Token<'a>>> {
        let mut values = Vec::new();
        let (mut rest, ()) = blank(input)?;
        if let Some(after) = rest.strip_prefix(')') {
            return Ok((after, values));
        }
        loop {
            let (after, token) = self.list_value(rest)?;
            values.push(token);
            let (after, ()) = blank(after)?;
            if let Some(after) = after.strip_prefix(')') {
                return Ok((after, values));
            }
            let after = after.strip_prefix(',').ok_or_else(|| fault(after, "expected ',' or ')'"))?;
            rest = blank(after)?.0;
        }
    }

    fn list_value(&self, input: &'a str) -> Parsed<'a, Token<'a>> {
        if input.starts_with('"') {
            return self.quoted(input);
        }
        let (rest, word) = list_word(input).map_err(|_| fault(input, "expected a value"))?;
        Ok((rest, Token { text: Cow::Borrowed(word), at: self.offset(input), quoted: false }))
    }

    fn line_value(&self, input: &'a str) -> Parsed<'a, Token<'a>> {
        if input.starts_with('"') {
            return self.quoted(input);
        }
        let (_, line) = line_word(input).map_err(|_| fault(input, "expected a value"))?;
        let end = [line.find("/*"), line.find("//")].into_iter().flatten().min().unwrap_or(line.len());
        let word = line[..end].trim_end();
        if word.is_empty() {
            return Err(fault(input, "expected a value"));
        }
        Ok((&input[word.len()..], Token { text: Cow::Borrowed(word), at: self.offset(input), quoted: false }))
    }

    fn quoted(&self, input: &'a str) -> Parsed<'a, Token<'a>> {
        let body = &input[1..];
        let bytes = body.as_bytes();
        let mut end = 0;
        let mut escaped = false;
        loop {
            match bytes.get(end) {
                None => return Err(fault(input, "string is not closed")),
                Some(b'"') => break,
                Some(b'\\') => {
                    escaped = true;
                    end += 2;
                }
                Some(_) => end += 1,
            }
        }
        let raw = &body[..end];
        let text = if escaped { Cow::Owned(join_lines(raw)) } else { Cow::Borrowed(raw) };
        Ok((&body[end + 1..], Token { text, at: self.offset(input), quoted: true }))
    }

    // Cells that are not wanted are passed over by brace matching alone, which keeps the
    // 13 MB kit library quick to read in a debug build.
    fn skip(&self, body: &'a str, opening: &'a str) -> Result<&'a str, nom::Err<Fault<'a>>> {
        let bytes = body.as_bytes();
        let mut depth = 1usize;
        let mut i = 0;
        while i < bytes.len() {
            let Some(step) = bytes[i..].iter().position(|b| matches!(b, b'{' | b'}' | b'"' | b'/' | b'\\')) else {
                break;
            };
            i += step;
            match bytes[i] {
                b'{' => depth += 1,
                b'}' => {
                    depth -= 1;
                    if depth == 0 {
                        return Ok(&body[i + 1..]);
                    }
                }
                b'"' => {
                    let start = i;
                    loop {
                        i += 1;
                        match bytes[i.min(bytes.len())..].iter().position(|b| matches!(b, b'"' | b'\\')) {
                            None => return Err(fault(&body[start..], "string is not closed")),
                            Some(step) => i += step,
                        }
                        if bytes[i] == b'"' {
                            break;
                        }
                        i += 1;
                    }
                }
                b'/' => match bytes.get(i + 1) {
                    Some(b'*') => match body[i + 2..].find("*/") {
                        Some(length) => i += length + 3,
                        None => return Err(fault(&body[i..], "comment is not closed")),
                    },
                    Some(b'/') => i += body[i..].find('\n').unwrap_or(bytes.len() - i),
                    _ => {}
                },
                _ => i += 1,
            }
            i += 1;
        }
        Err(fault(opening, "group is not closed"))
    }

    // meaning
    fn required<'g>(&self, group: &'g Group<'a>, name: &str) -> Result<&'g Token<'a>, ReadError> {
        group.simple(name).ok_or_else(|| self.missing(name))
    }

    fn number(&self, token: &Token) -> Result<f64, ReadError> {
        let text = token.text.trim();
        match text.parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => Err(self.syntax(token.at, format!("expected a number, found {text:?}"))),
        }
    }

    fn required_number(&self, group: &Group<'a>, name: &str) -> Result<f64, ReadError> {
        self.number(self.required(group, name)?)
    }

    fn numbers(&self, token: &Token) -> Result<Vec<f64>, ReadError> {
        // Point at the field itself only when the string maps one to one onto the file.
        let exact = matches!(token.text, Cow::Borrowed(_));
        let base = token.at + usize::from(token.quoted);
        let mut numbers = Vec::new();
        let mut start = 0;
        for field in token.text.split(',') {
            let text = field.trim();
            match text.parse::<f64>() {
                Ok(number) if number.is_finite() => numbers.push(number),
                _ => {
                    let at = if exact { base + start + field.len() - field.trim_start().len() } else { token.at };
                    return Err(self.syntax(at, format!("expected a number, found {text:?}")));
                }
            }
            start += field.len() + 1;
        }
        Ok(numbers)
    }

    fn unit(&self, token: &Token, what: &str, units: &[(&str, f64)]) -> Result<f64, ReadError> {
        let text = token.text.trim();
        let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(text.len());
        let (count, suffix) = text.split_at(split);
        let count = count.parse::<f64>().ok().filter(|count| count.is_finite() && *count > 0.0);
        let scale = units.iter().find(|(name, _)| *name == suffix).map(|(_, scale)| *scale);
        match (count, scale) {
            (Some(count), Some(scale)) => Ok(count * scale),
            _ => Err(self.syntax(token.at, format!("cannot read {what} {text:?}"))),
        }
    }

    fn header(&self, library: &Group<'a>) -> Result<Header, ReadError> {
        let library_name = library.name().ok_or_else(|| self.syntax(library.at, "library group has no name"))?;

        // units
        let time_unit = self.unit(self.required(library, "time_unit")?, "time unit", TIME_UNITS)?;
        let voltage_unit = self.unit(self.required(library, "voltage_unit")?, "voltage unit", VOLTAGE_UNITS)?;
        let (at, load) = library.complex("capacitive_load_unit").ok_or_else(|| self.missing("capacitive_load_unit"))?;
        let [count, unit] = load else {
            return Err(self.syntax(at, "capacitive_load_unit takes a number and a unit"));
        };
        let count = self.number(count)?;
        let scale = CAPACITANCE_UNITS
            .iter()
            .find(|(name, _)| unit.text.eq_ignore_ascii_case(name))
            .map(|(_, scale)| *scale)
            .ok_or_else(|| self.syntax(unit.at, format!("cannot read capacitance unit {:?}", unit.text)))?;
        if count <= 0.0 {
            return Err(self.syntax(load[0].at, "capacitive_load_unit must be positive"));
        }
        let capacitance_unit = count * scale;

        // operating conditions
        let mut operating_conditions = Vec::new();
        for group in library.groups("operating_conditions") {
            let name = group.name().ok_or_else(|| self.syntax(group.at, "operating_conditions group has no name"))?;
            let field = |what: &str| {
                let token = group.simple(what).ok_or_else(|| self.missing(format!("{what} in operating_conditions {}", name.text)))?;
                self.number(token)
            };
            operating_conditions.push(OperatingConditions {
                name: name.text.to_string(),
                process: field("process")?,
                voltage: field("voltage")?,
                temperature: field("temperature")?,
            });
        }

        let driver_waveform = match library.groups("normalized_driver_waveform").next() {
            Some(group) => Some(self.waveform(group, library, time_unit)?),
            None => None,
        };
        let slew_derate_from_library = match library.simple("slew_derate_from_library") {
            Some(token) => self.number(token)?,
            None => 1.0,
        };

        Ok(Header {
            library_name: library_name.text.to_string(),
            time_unit,
            capacitance_unit,
            voltage_unit,
            input_threshold_pct_rise: self.required_number(library, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: self.required_number(library, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: self.required_number(library, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: self.required_number(library, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: self.required_number(library, "slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: self.required_number(library, "slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: self.required_number(library, "slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: self.required_number(library, "slew_upper_threshold_pct_fall")?,
            slew_derate_from_library,
            nom_voltage: self.required_number(library, "nom_voltage")?,
            nom_temperature: self.required_number(library, "nom_temperature")?,
            nom_process: self.required_number(library, "nom_process")?,
            default_operating_conditions: library.simple("default_operating_conditions").map(|token| token.text.to_string()),
            operating_conditions,
            driver_waveform,
        })
    }

    fn template<'g>(&self, library: &'g Group<'a>, name: &Token) -> Result<&'g Group<'a>, ReadError> {
        library
            .groups("lu_table_template")
            .find(|template| template.name().is_some_and(|found| found.text == name.text))
            .ok_or_else(|| self.syntax(name.at, format!("no lu_table_template named {:?}", name.text)))
    }

    fn index(&self, group: &Group<'a>, template: Option<&Group<'a>>, name: &str) -> Result<Option<Vec<f64>>, ReadError> {
        match group.complex(name).or_else(|| template.and_then(|template| template.complex(name))) {
            None => Ok(None),
            Some((_, [token])) => Ok(Some(self.numbers(token)?)),
            Some((at, _)) => Err(self.syntax(at, format!("{name} takes one quoted list"))),
        }
    }

    fn rows(&self, group: &Group<'a>) -> Result<(usize, Vec<Vec<f64>>), ReadError> {
        let (at, tokens) = group.complex("values").ok_or_else(|| self.syntax(group.at, format!("{} has no values", group.kind)))?;
        let rows = tokens.iter().map(|token| self.numbers(token)).collect::<Result<Vec<_>, _>>()?;
        Ok((at, rows))
    }

    fn check_grid(&self, at: usize, rows: &[Vec<f64>], index_1: &[f64], index_2: &[f64]) -> Result<(), ReadError> {
        if rows.len() != index_1.len() || rows.iter().any(|row| row.len() != index_2.len()) {
            return Err(self.syntax(at, format!("values do not form a {} by {} grid", index_1.len(), index_2.len())));
        }
        Ok(())
    }

    fn waveform(&self, group: &Group<'a>, library: &Group<'a>, time_unit: f64) -> Result<DriverWaveform, ReadError> {
        let template = match group.name() {
            Some(name) => Some(self.template(library, name)?),
            None => None,
        };
        let transitions = self
            .index(group, template, "index_1")?
            .ok_or_else(|| self.syntax(group.at, "normalized_driver_waveform has no index_1"))?;
        let voltages = self
            .index(group, template, "index_2")?
            .ok_or_else(|| self.syntax(group.at, "normalized_driver_waveform has no index_2"))?;
        let (at, times) = self.rows(group)?;
        self.check_grid(at, &times, &transitions, &voltages)?;

        Ok(DriverWaveform {
            name: group.simple("driver_waveform_name").map(|token| token.text.to_string()),
            transitions: scaled(&transitions, time_unit),
            voltages,
            times: times.iter().map(|row| scaled(row, time_unit)).collect(),
        })
    }

    fn tables(&self, cell: &Group<'a>, library: &Group<'a>, header: &Header) -> Result<Vec<Table>, ReadError> {
        let buses = cell.groups("bus").chain(cell.groups("bundle"));
        let pins = cell.groups("pin").chain(buses.flat_map(|bus| bus.groups("pin")));

        let mut tables = Vec::new();
        for pin in pins {
            if pin.names.is_empty() {
                return Err(self.syntax(pin.at, "pin group has no name"));
            }
            for timing in pin.groups("timing") {
                let related_pin = timing
                    .simple("related_pin")
                    .ok_or_else(|| self.syntax(timing.at, "timing group has no related_pin"))?;
                let text = |name: &str| timing.simple(name).map(|token| token.text.to_string());
                let timing_type = text("timing_type").unwrap_or_else(|| "combinational".to_string());

                for group in timing.subgroups().filter(|group| TABLE_KINDS.contains(&group.kind)) {
                    let grid = self.grid(group, library, header)?;
                    for name in &pin.names {
                        tables.push(Table {
                            pin: name.text.to_string(),
                            related_pin: related_pin.text.to_string(),
                            timing_type: timing_type.clone(),
                            timing_sense: text("timing_sense"),
                            when: text("when"),
                            kind: group.kind.to_string(),
                            template: grid.template.clone(),
                            variables: grid.variables.clone(),
                            index_1: grid.index_1.clone(),
                            index_2: grid.index_2.clone(),
                            values: grid.values.clone(),
                        });
                    }
                }
            }
        }
        Ok(tables)
    }

    fn grid(&self, group: &Group<'a>, library: &Group<'a>, header: &Header) -> Result<Grid, ReadError> {
        let name = group.name().ok_or_else(|| self.syntax(group.at, format!("{} has no template", group.kind)))?;
        let template = if name.text == "scalar" { None } else { Some(self.template(library, name)?) };

        // variables
        let mut variables = Vec::new();
        if let Some(template) = template {
            let found = ["variable_1", "variable_2", "variable_3"].map(|variable| template.simple(variable));
            match found {
                [None, None, None] => {}
                [Some(first), None, None] => variables.push(first),
                [Some(first), Some(second), None] => variables.extend([first, second]),
                [_, _, Some(third)] => return Err(self.syntax(third.at, "three-dimensional tables are not supported")),
                _ => return Err(self.syntax(template.at, "lu_table_template has variable_2 without variable_1")),
            }
        }
        let scales = variables.iter().map(|variable| self.axis_scale(variable, header)).collect::<Result<Vec<_>, _>>()?;

        // indexes
        let index_1 = self.index(group, template, "index_1")?;
        let index_2 = self.index(group, template, "index_2")?;
        if group.complex("index_3").is_some() {
            return Err(self.syntax(group.at, "three-dimensional tables are not supported"));
        }
        let missing = |what: &str| self.syntax(group.at, format!("{} has no {what}", group.kind));
        let (index_1, index_2) = match (scales.as_slice(), index_1, index_2) {
            ([], None, None) => (Vec::new(), Vec::new()),
            ([first], Some(index_1), None) => (scaled(&index_1, *first), Vec::new()),
            ([first, second], Some(index_1), Some(index_2)) => (scaled(&index_1, *first), scaled(&index_2, *second)),
            ([_, ..], None, _) => return Err(missing("index_1")),
            ([_, _], _, None) => return Err(missing("index_2")),
            _ => return Err(self.syntax(group.at, format!("{} has more indexes than its template has variables", group.kind))),
        };

        // values
        let (at, rows) = self.rows(group)?;
        let values = match variables.len() {
            0 => {
                if rows.len() != 1 || rows[0].len() != 1 {
                    return Err(self.syntax(at, "a scalar table takes one value"));
                }
                rows
            }
            1 => {
                let column = rows.concat();
                if column.len() != index_1.len() {
                    return Err(self.syntax(at, format!("values do not match the {} entries of index_1", index_1.len())));
                }
                column.into_iter().map(|value| vec![value]).collect()
            }
            _ => {
                self.check_grid(at, &rows, &index_1, &index_2)?;
                rows
            }
        };

        Ok(Grid {
            template: name.text.to_string(),
            variables: variables.iter().map(|variable| variable.text.to_string()).collect(),
            index_1,
            index_2,
            values: values.iter().map(|row| scaled(row, header.time_unit)).collect(),
        })
    }

    fn axis_scale(&self, variable: &Token, header: &Header) -> Result<f64, ReadError> {
        if variable.text.contains("transition") {
            Ok(header.time_unit)
        } else if variable.text.contains("capacitance") {
            Ok(header.capacitance_unit)
        } else {
            Err(self.syntax(variable.at, format!("no unit known for table variable {:?}", variable.text)))
        }
    }
}

fn scaled(values: &[f64], scale: f64) -> Vec<f64> {
    values.iter().map(|value| value * scale).collect()
}
