//! A reader for Liberty files. The text is tokenised and built into a tree of groups, each
//! keeping its attributes in file order. The kit's library runs to 13 MB while most callers
//! want only the header or one cell, so `read_header` and `read_cell` find that part by its
//! text and parse nothing else.

use anyhow::{anyhow, bail, Context, Result};
use std::borrow::Cow;
use std::fmt;
use std::io::Read;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    /// `name : value ;`
    Simple(String),
    /// `name (a, b) ;`
    Complex(Vec<String>),
}

/// `kind (args) { ... }`
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, Value)>,
    pub groups: Vec<Group>,
    /// line of the group's name in its file
    pub line: usize,
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }

    /// The first attribute of that name.
    pub fn attr(&self, name: &str) -> Option<&Value> {
        self.attrs.iter().find(|(n, _)| n == name).map(|(_, v)| v)
    }

    /// Every attribute of that name, for those a group may repeat (define, voltage_map).
    pub fn attrs_of<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Value> + 'a {
        self.attrs.iter().filter(move |(n, _)| n == name).map(|(_, v)| v)
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        match self.attr(name) {
            Some(Value::Simple(text)) => Some(text),
            _ => None,
        }
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        match self.attr(name) {
            Some(Value::Complex(args)) => Some(args),
            _ => None,
        }
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    /// The child group of that kind whose first argument is `name`.
    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.kind == kind && g.name() == Some(name))
    }

    /// A simple attribute read as a number.
    pub fn number(&self, name: &str) -> Result<f64> {
        match self.attr(name) {
            Some(Value::Simple(text)) => parse_number(text),
            Some(Value::Complex(_)) => bail!("{name} is written as a complex attribute, not `{name} : value`"),
            None => bail!("{} group at line {} has no {name}", self.kind, self.line),
        }
    }

    /// A complex attribute such as `index_1 ("a, b, c")`, all its arguments in one list.
    pub fn floats(&self, name: &str) -> Result<Vec<f64>> {
        let args = self.list(name)?;
        let mut all = Vec::new();
        for arg in args {
            all.extend(parse_floats(arg).with_context(|| format!("{name} at line {}", self.line))?);
        }
        Ok(all)
    }

    /// A complex attribute such as `values ("a, b", "c, d")`, one row an argument.
    pub fn float_rows(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        self.list(name)?
            .iter()
            .map(|arg| parse_floats(arg).with_context(|| format!("{name} at line {}", self.line)))
            .collect()
    }

    fn list(&self, name: &str) -> Result<&[String]> {
        match self.attr(name) {
            Some(Value::Complex(args)) => Ok(args),
            Some(Value::Simple(_)) => bail!("{name} is written as `{name} : value`, not as a list"),
            None => bail!("{} group at line {} has no {name}", self.kind, self.line),
        }
    }
}

pub fn parse_number(text: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x),
        _ => bail!("`{}` is not a number", text.trim()),
    }
}

/// Numbers separated by commas or spaces: "0.01, 0.023, 0.053".
pub fn parse_floats(text: &str) -> Result<Vec<f64>> {
    text.split(|c: char| c == ',' || c.is_whitespace())
        .filter(|item| !item.is_empty())
        .map(parse_number)
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.message)
    }
}

impl std::error::Error for ParseError {}

/// A whole file, which holds one top-level group.
pub fn parse(text: &str, file: &str) -> Result<Group, ParseError> {
    let mut parser = Parser::new(text, file, 0, 1);
    let group = parser.top_group(false)?;
    loop {
        match parser.lexer.next()? {
            None => return Ok(group),
            Some((Token::Semi, _)) => {}
            Some((token, line)) => {
                return Err(parser.error(line, format!("{token} after the end of the {} group", group.kind)))
            }
        }
    }
}

/// The library group with everything before its first cell.
pub fn parse_header(text: &str, file: &str) -> Result<Group, ParseError> {
    let end = first_cell(text.as_bytes(), 0).unwrap_or(text.len());
    Parser::new(&text[..end], file, 0, 1).top_group(true)
}

/// The group `cell (name) { ... }`, found by its text and parsed alone.
pub fn parse_cell(text: &str, file: &str, name: &str) -> Result<Option<Group>, ParseError> {
    let Some(start) = named_cell(text, name) else { return Ok(None) };
    let line = 1 + text.as_bytes()[..start].iter().filter(|&&b| b == b'\n').count();
    Parser::new(text, file, start, line).top_group(false).map(Some)
}

pub fn read(path: &Path) -> Result<Group> {
    let text = read_text(path)?;
    Ok(parse(&text, &path.display().to_string())?)
}

pub fn read_header(path: &Path) -> Result<Group> {
    let file = path.display().to_string();
    let mut reader = std::fs::File::open(path).with_context(|| format!("{file}: cannot open"))?;

    // read only as far as the first cell
    let mut bytes = Vec::new();
    let mut chunk = vec![0u8; 1 << 16];
    loop {
        let count = reader.read(&mut chunk).with_context(|| format!("{file}: cannot read"))?;
        let from = bytes.len().saturating_sub(256);
        bytes.extend_from_slice(&chunk[..count]);
        if let Some(end) = first_cell(&bytes, from) {
            bytes.truncate(end);
            break;
        }
        if count == 0 {
            break;
        }
    }

    let text = String::from_utf8(bytes).map_err(|_| anyhow!("{file}: the header is not UTF-8 text"))?;
    Ok(parse_header(&text, &file)?)
}

pub fn read_cell(path: &Path, name: &str) -> Result<Group> {
    let text = read_text(path)?;
    let file = path.display().to_string();
    parse_cell(&text, &file, name)?.ok_or_else(|| anyhow!("{file}: no cell {name}"))
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))
}

// finding groups by text

fn is_word_byte(b: u8) -> bool {
    b.is_ascii_alphanumeric() || b == b'_'
}

fn skip_blank(bytes: &[u8], mut at: usize) -> usize {
    while at < bytes.len() && bytes[at].is_ascii_whitespace() {
        at += 1;
    }
    at
}

fn skip_blank_back(bytes: &[u8], mut at: usize) -> usize {
    while at > 0 && bytes[at - 1].is_ascii_whitespace() {
        at -= 1;
    }
    at
}

/// Offset of the first `cell (` at or after `from`.
fn first_cell(bytes: &[u8], from: usize) -> Option<usize> {
    let mut at = from;
    while at + 4 <= bytes.len() {
        if &bytes[at..at + 4] == b"cell" && (at == 0 || !is_word_byte(bytes[at - 1])) {
            let next = skip_blank(bytes, at + 4);
            if next < bytes.len() && bytes[next] == b'(' {
                return Some(at);
            }
        }
        at += 1;
    }
    None
}

/// Offset of `cell ("name") {`, the name quoted or bare.
fn named_cell(text: &str, name: &str) -> Option<usize> {
    let bytes = text.as_bytes();
    for (at, _) in text.match_indices(name) {
        let mut start = at;
        let mut end = at + name.len();
        let quoted = start > 0 && bytes[start - 1] == b'"';
        if quoted {
            if bytes.get(end) != Some(&b'"') {
                continue;
            }
            start -= 1;
            end += 1;
        } else if (start > 0 && is_word_byte(bytes[start - 1])) || bytes.get(end).is_some_and(|&b| is_word_byte(b)) {
            continue;
        }

        // backwards over `cell (`
        let open = skip_blank_back(bytes, start);
        if open == 0 || bytes[open - 1] != b'(' {
            continue;
        }
        let keyword_end = skip_blank_back(bytes, open - 1);
        if keyword_end < 4 || &bytes[keyword_end - 4..keyword_end] != b"cell" {
            continue;
        }
        let keyword = keyword_end - 4;
        if keyword > 0 && is_word_byte(bytes[keyword - 1]) {
            continue;
        }

        // forwards over `) {`
        let close = skip_blank(bytes, end);
        if bytes.get(close) != Some(&b')') {
            continue;
        }
        let brace = skip_blank(bytes, close + 1);
        if bytes.get(brace) == Some(&b'{') {
            return Some(keyword);
        }
    }
    None
}

// tokens

#[derive(Debug, Clone, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Str(Cow<'a, str>),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semi,
    Comma,
}

impl fmt::Display for Token<'_> {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Token::Word(word) => write!(f, "`{word}`"),
            Token::Str(text) => write!(f, "string \"{text}\""),
            Token::Open => write!(f, "`(`"),
            Token::Close => write!(f, "`)`"),
            Token::BraceOpen => write!(f, "`{{`"),
            Token::BraceClose => write!(f, "`}}`"),
            Token::Colon => write!(f, "`:`"),
            Token::Semi => write!(f, "`;`"),
            Token::Comma => write!(f, "`,`"),
        }
    }
}

struct Lexer<'a> {
    text: &'a str,
    bytes: &'a [u8],
    pos: usize,
    line: usize,
    file: &'a str,
    peeked: Option<(Token<'a>, usize)>,
}

impl<'a> Lexer<'a> {
    fn error(&self, line: usize, message: String) -> ParseError {
        ParseError { file: self.file.to_string(), line, message }
    }

    fn peek(&mut self) -> Result<Option<&(Token<'a>, usize)>, ParseError> {
        if self.peeked.is_none() {
            self.peeked = self.scan()?;
        }
        Ok(self.peeked.as_ref())
    }

    fn next(&mut self) -> Result<Option<(Token<'a>, usize)>, ParseError> {
        match self.peeked.take() {
            Some(token) => Ok(Some(token)),
            None => self.scan(),
        }
    }

    /// Spaces, newlines, `/* */` comments and backslash line continuations.
    fn skip_space(&mut self) -> Result<(), ParseError> {
        while self.pos < self.bytes.len() {
            match self.bytes[self.pos] {
                b'\n' => {
                    self.line += 1;
                    self.pos += 1;
                }
                b' ' | b'\t' | b'\r' | 0x0c => self.pos += 1,
                b'\\' => {
                    let mut at = self.pos + 1;
                    while at < self.bytes.len() && matches!(self.bytes[at], b' ' | b'\t' | b'\r') {
                        at += 1;
                    }
                    match self.bytes.get(at) {
                        Some(b'\n') => {
                            self.line += 1;
                            self.pos = at + 1;
                        }
                        None => self.pos = at,
                        Some(_) => return Err(self.error(self.line, "backslash not at the end of a line".into())),
                    }
                }
                b'/' if self.bytes.get(self.pos + 1) == Some(&b'*') => {
                    let Some(length) = self.text[self.pos + 2..].find("*/") else {
                        return Err(self.error(self.line, "comment is not closed".into()));
                    };
                    let end = self.pos + 2 + length + 2;
                    self.line += self.bytes[self.pos..end].iter().filter(|&&b| b == b'\n').count();
                    self.pos = end;
                }
                _ => break,
            }
        }
        Ok(())
    }

    fn scan(&mut self) -> Result<Option<(Token<'a>, usize)>, ParseError> {
        self.skip_space()?;
        let Some(&byte) = self.bytes.get(self.pos) else { return Ok(None) };
        let line = self.line;
        let punct = match byte {
            b'(' => Some(Token::Open),
            b')' => Some(Token::Close),
            b'{' => Some(Token::BraceOpen),
            b'}' => Some(Token::BraceClose),
            b':' => Some(Token::Colon),
            b';' => Some(Token::Semi),
            b',' => Some(Token::Comma),
            _ => None,
        };
        if let Some(token) = punct {
            self.pos += 1;
            return Ok(Some((token, line)));
        }
        if byte == b'"' {
            return self.string().map(|text| Some((Token::Str(text), line)));
        }

        let start = self.pos;
        while self.pos < self.bytes.len() {
            let b = self.bytes[self.pos];
            let comment = b == b'/' && self.bytes.get(self.pos + 1) == Some(&b'*');
            if b.is_ascii_whitespace() || b"(){}:;,\"\\".contains(&b) || comment {
                break;
            }
            self.pos += 1;
        }
        Ok(Some((Token::Word(&self.text[start..self.pos]), line)))
    }

    /// A quoted string. A backslash before a newline continues the string on the next
    /// line and is dropped with the newline; any other backslash is kept with its character.
    fn string(&mut self) -> Result<Cow<'a, str>, ParseError> {
        let first_line = self.line;
        let start = self.pos + 1;
        let mut at = start;
        let mut joined: Option<String> = None;
        let mut piece = start;
        loop {
            match self.bytes.get(at) {
                None => return Err(self.error(first_line, "string is not closed".into())),
                Some(b'"') => break,
                Some(b'\n') => {
                    self.line += 1;
                    at += 1;
                }
                Some(b'\\') => {
                    let mut after = at + 1;
                    if self.bytes.get(after) == Some(&b'\r') {
                        after += 1;
                    }
                    if self.bytes.get(after) == Some(&b'\n') {
                        joined.get_or_insert_with(String::new).push_str(&self.text[piece..at]);
                        self.line += 1;
                        at = after + 1;
                        piece = at;
                    } else {
                        at += 2;
                    }
                }
                Some(_) => at += 1,
            }
        }
        self.pos = at + 1;
        Ok(match joined {
            None => Cow::Borrowed(&self.text[start..at]),
            Some(mut text) => {
                text.push_str(&self.text[piece..at]);
                Cow::Owned(text)
            }
        })
    }
}

// groups

struct Parser<'a> {
    lexer: Lexer<'a>,
}

impl<'a> Parser<'a> {
    fn new(text: &'a str, file: &'a str, pos: usize, line: usize) -> Parser<'a> {
        let lexer = Lexer { text, bytes: text.as_bytes(), pos, line, file, peeked: None };
        Parser { lexer }
    }

    fn error(&self, line: usize, message: String) -> ParseError {
        self.lexer.error(line, message)
    }

    /// One `kind (args) { ... }`. With `open_end` the text may stop before its closing
    /// brace, as a header cut off at the first cell does; groups inside it must still close.
    fn top_group(&mut self, open_end: bool) -> Result<Group, ParseError> {
        let (kind, line) = match self.lexer.next()? {
            Some((Token::Word(kind), line)) => (kind, line),
            Some((token, line)) => return Err(self.error(line, format!("expected a group, found {token}"))),
            None => return Err(self.error(self.lexer.line, "no group in the text".into())),
        };
        match self.lexer.next()? {
            Some((Token::Open, _)) => {}
            _ => return Err(self.error(line, format!("expected `(` after {kind}"))),
        }
        let args = self.args(line)?;
        match self.lexer.next()? {
            Some((Token::BraceOpen, _)) => {}
            _ => return Err(self.error(line, format!("expected `{{` to open the {kind} group"))),
        }
        let mut group = Group { kind: kind.to_string(), args, attrs: Vec::new(), groups: Vec::new(), line };
        self.body(&mut group, open_end)?;
        Ok(group)
    }

    fn args(&mut self, line: usize) -> Result<Vec<String>, ParseError> {
        let mut args = Vec::new();
        loop {
            match self.lexer.next()? {
                Some((Token::Close, _)) => return Ok(args),
                Some((Token::Comma, _)) => {}
                Some((Token::Word(word), _)) => args.push(word.to_string()),
                Some((Token::Str(text), _)) => args.push(text.into_owned()),
                Some((token, at)) => return Err(self.error(at, format!("unexpected {token} in the list opened at line {line}"))),
                None => return Err(self.error(self.lexer.line, format!("the list opened at line {line} is not closed"))),
            }
        }
    }

    fn body(&mut self, group: &mut Group, open_end: bool) -> Result<(), ParseError> {
        loop {
            match self.lexer.next()? {
                Some((Token::BraceClose, _)) => return Ok(()),
                Some((Token::Semi, _)) => {}
                Some((Token::Word(name), line)) => self.statement(name, line, group)?,
                Some((token, line)) => return Err(self.error(line, format!("unexpected {token} in the {} group", group.kind))),
                None if open_end => return Ok(()),
                None => {
                    let message = format!("the {} group has no closing brace before the end of the file at line {}", group.kind, self.lexer.line);
                    return Err(self.error(group.line, message));
                }
            }
        }
    }

    fn statement(&mut self, name: &'a str, line: usize, parent: &mut Group) -> Result<(), ParseError> {
        match self.lexer.next()? {
            Some((Token::Colon, _)) => {
                let value = self.simple_value(name, line)?;
                parent.attrs.push((name.to_string(), Value::Simple(value)));
            }
            Some((Token::Open, _)) => {
                let args = self.args(line)?;
                if matches!(self.lexer.peek()?, Some((Token::BraceOpen, _))) {
                    self.lexer.next()?;
                    let mut group = Group { kind: name.to_string(), args, attrs: Vec::new(), groups: Vec::new(), line };
                    self.body(&mut group, false)?;
                    parent.groups.push(group);
                } else {
                    if matches!(self.lexer.peek()?, Some((Token::Semi, _))) {
                        self.lexer.next()?;
                    }
                    parent.attrs.push((name.to_string(), Value::Complex(args)));
                }
            }
            _ => return Err(self.error(line, format!("expected `:` or `(` after {name}"))),
        }
        Ok(())
    }

    /// The words after `name :` up to `;` or the end of the line, since some files leave
    /// the semicolon off.
    fn simple_value(&mut self, name: &str, line: usize) -> Result<String, ParseError> {
        let mut parts: Vec<Cow<str>> = Vec::new();
        let mut value_line = 0;
        loop {
            match self.lexer.peek()? {
                Some((Token::Word(_) | Token::Str(_), at)) if parts.is_empty() || *at == value_line => {
                    value_line = *at;
                    match self.lexer.next()? {
                        Some((Token::Word(word), _)) => parts.push(Cow::Borrowed(word)),
                        Some((Token::Str(text), _)) => parts.push(text),
                        _ => unreachable!(),
                    }
                }
                _ => break,
            }
        }
        if parts.is_empty() {
            return Err(self.error(line, format!("attribute {name} has no value")));
        }
        if matches!(self.lexer.peek()?, Some((Token::Semi, _))) {
            self.lexer.next()?;
        }
        Ok(parts.join(" "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn attributes_of_each_form() {
        let text = "library (demo) {\n  time_unit : \"1ns\" ;\n  capacitive_load_unit (1.0, \"pf\");\n  define(def_sim_opt,library,string);\n  default_wire_load_mode : top\n  slew : 1.5;\n}\n";
        let library = parse(text, "demo.lib").unwrap();
        assert_eq!(library.name(), Some("demo"));
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1.0", "pf"]);
        assert_eq!(library.complex("define").unwrap(), ["def_sim_opt", "library", "string"]);
        assert_eq!(library.simple("default_wire_load_mode"), Some("top"));
        assert_eq!(library.number("slew").unwrap(), 1.5);
    }

    #[test]
    fn string_continued_inside_quotes() {
        let text = "g () {\n  values (\"1, 2, \\\n3\");\n  next : 4;\n}\n";
        let group = parse(text, "t.lib").unwrap();
        assert_eq!(group.floats("values").unwrap(), [1.0, 2.0, 3.0]);
        assert_eq!(group.number("next").unwrap(), 4.0);
    }

    #[test]
    fn named_cell_wants_whole_name() {
        let text = "library (x) {\n cell (\"a_12\") {\n area : 2;\n }\n cell(a_1){ area : 1; }\n}\n";
        let cell = parse_cell(text, "t.lib", "a_1").unwrap().unwrap();
        assert_eq!(cell.number("area").unwrap(), 1.0);
        assert_eq!(cell.line, 5);
        assert!(parse_cell(text, "t.lib", "a").unwrap().is_none());
    }

    #[test]
    fn header_stops_at_first_cell() {
        let text = "library (x) {\n nom_voltage : 1.8;\n test_cell () { }\n cell (c) { area : 1; }\n}\n";
        let header = parse_header(text, "t.lib").unwrap();
        assert_eq!(header.number("nom_voltage").unwrap(), 1.8);
        assert_eq!(header.groups.len(), 1);
    }

    #[test]
    fn unclosed_string_names_its_line() {
        let error = parse("g () {\n a : \"open;\n}\n", "t.lib").unwrap_err();
        assert_eq!((error.file.as_str(), error.line), ("t.lib", 2));
    }

    #[test]
    fn bad_number_is_named() {
        let group = parse("g () { index_1 (\"1, x, 3\"); }", "t.lib").unwrap();
        let message = format!("{:#}", group.floats("index_1").unwrap_err());
        assert!(message.contains("`x`") && message.contains("index_1"), "{message}");
    }
}
