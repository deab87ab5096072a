//! Liberty `function` strings evaluated for one set of input levels, to check a stage's ties.

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Level(bool),
    Not,
    Prime,
    And,
    Xor,
    Or,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
            continue;
        }
        if c.is_ascii_alphabetic() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    name.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            out.push(Token::Name(name));
            continue;
        }
        chars.next();
        out.push(match c {
            '0' => Token::Level(false),
            '1' => Token::Level(true),
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '^' => Token::Xor,
            '|' | '+' => Token::Or,
            '(' => Token::Open,
            ')' => Token::Close,
            other => bail!("function {text:?}: unexpected {other:?}"),
        });
    }
    Ok(out)
}

struct Parser<'a> {
    tokens: Vec<Token>,
    at: usize,
    levels: &'a BTreeMap<String, bool>,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            value |= self.xor()?;
        }
        Ok(value)
    }

    fn xor(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            value ^= self.and()?;
        }
        Ok(value)
    }

    /// Operands side by side are ANDed, as in `A B`.
    fn and(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.at += 1,
                Some(Token::Name(_) | Token::Level(_) | Token::Not | Token::Open) => {}
                _ => return Ok(value),
            }
            value &= self.unary()?;
        }
    }

    fn unary(&mut self) -> Result<bool> {
        if self.peek() == Some(&Token::Not) {
            self.at += 1;
            return Ok(!self.unary()?);
        }
        let mut value = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            value = !value;
        }
        Ok(value)
    }

    fn primary(&mut self) -> Result<bool> {
        let text = self.text;
        let token = self.tokens.get(self.at).cloned().ok_or_else(|| anyhow!("function {text:?} ends early"))?;
        self.at += 1;
        match token {
            Token::Name(name) => self.levels.get(&name).copied().ok_or_else(|| anyhow!("function {text:?} reads {name}, which has no level")),
            Token::Level(level) => Ok(level),
            Token::Open => {
                let value = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("function {text:?}: a bracket is not closed");
                }
                self.at += 1;
                Ok(value)
            }
            other => bail!("function {text:?}: unexpected {other:?}"),
        }
    }
}

pub fn evaluate(text: &str, levels: &BTreeMap<String, bool>) -> Result<bool> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0, levels, text };
    let value = parser.or()?;
    if parser.at != parser.tokens.len() {
        bail!("function {text:?}: unexpected {:?}", parser.tokens[parser.at]);
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    #[test]
    fn operators_and_precedence() {
        let at = levels(&[("A", true), ("B", false), ("C", true)]);
        assert!(!evaluate("!A", &at).unwrap());
        assert!(evaluate("!(A&B)", &at).unwrap());
        assert!(!evaluate("A B", &at).unwrap());
        assert!(evaluate("B'", &at).unwrap());
        // AND binds tighter than OR, so this is (B & A) | C
        assert!(evaluate("B*A+C", &at).unwrap());
        assert!(!evaluate("B*(A+C)", &at).unwrap());
        assert!(!evaluate("A^C", &at).unwrap());
        assert!(evaluate("1 & !0", &at).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        let at = levels(&[("A", true)]);
        for (text, says) in [("!(A", "not closed"), ("A &", "ends early"), ("A B", "no level"), ("A % B", "unexpected"), ("A )", "unexpected")] {
            let error = format!("{:#}", evaluate(text, &at).unwrap_err());
            assert!(error.contains(says), "{text}: {error}");
        }
    }
}
