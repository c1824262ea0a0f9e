use std::collections::HashMap;
use std::fmt;

use anyhow::{Result, anyhow, bail};

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Number(f64),
    Name(String),
    Negate(Box<Expr>),
    Binary(char, Box<Expr>, Box<Expr>),
    Call(String, Vec<Expr>),
}

// PARSER

struct Parser<'a> {
    text: &'a [u8],
    at: usize,
}

pub fn parse(text: &str) -> Result<Expr> {
    let cleaned: String = text.chars().map(|c| match c {
        '{' | '[' => '(',
        '}' | ']' => ')',
        '\'' => ' ',
        _ => c,
    }).collect();
    let mut parser = Parser { text: cleaned.as_bytes(), at: 0 };
    let expr = parser.sum()?;
    parser.blank();
    if parser.at != parser.text.len() {
        bail!("cannot read expression '{}' past column {}", text.trim(), parser.at + 1);
    }
    Ok(expr)
}

impl Parser<'_> {
    fn blank(&mut self) {
        while self.at < self.text.len() && self.text[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.blank();
        self.text.get(self.at).copied()
    }

    fn sum(&mut self) -> Result<Expr> {
        let mut left = self.product()?;
        while let Some(op @ (b'+' | b'-')) = self.peek() {
            self.at += 1;
            let right = self.product()?;
            left = Expr::Binary(op as char, Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn product(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(b'*') if self.text.get(self.at + 1) == Some(&b'*') => break,
                Some(op @ (b'*' | b'/')) => {
                    self.at += 1;
                    let right = self.unary()?;
                    left = Expr::Binary(op as char, Box::new(left), Box::new(right));
                }
                _ => break,
            }
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some(b'-') => {
                self.at += 1;
                Ok(Expr::Negate(Box::new(self.unary()?)))
            }
            Some(b'+') => {
                self.at += 1;
                self.unary()
            }
            _ => self.power(),
        }
    }

    fn power(&mut self) -> Result<Expr> {
        let base = self.atom()?;
        match self.peek() {
            Some(b'^') => {
                self.at += 1;
                Ok(Expr::Binary('^', Box::new(base), Box::new(self.unary()?)))
            }
            Some(b'*') if self.text.get(self.at + 1) == Some(&b'*') => {
                self.at += 2;
                Ok(Expr::Binary('^', Box::new(base), Box::new(self.unary()?)))
            }
            _ => Ok(base),
        }
    }

    fn atom(&mut self) -> Result<Expr> {
        match self.peek() {
            Some(b'(') => {
                self.at += 1;
                let inner = self.sum()?;
                if self.peek() != Some(b')') {
                    bail!("unbalanced parenthesis at column {}", self.at + 1);
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_digit() || c == b'.' => self.number(),
            Some(c) if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.at;
                while self.at < self.text.len()
                    && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_' || self.text[self.at] == b'.')
                {
                    self.at += 1;
                }
                let name = std::str::from_utf8(&self.text[start..self.at])?.to_ascii_lowercase();
                if self.peek() == Some(b'(') {
                    self.at += 1;
                    let mut arguments = Vec::new();
                    if self.peek() != Some(b')') {
                        loop {
                            arguments.push(self.sum()?);
                            match self.peek() {
                                Some(b',') => self.at += 1,
                                Some(b')') => break,
                                _ => bail!("bad argument list of {name}"),
                            }
                        }
                    }
                    self.at += 1;
                    Ok(Expr::Call(name, arguments))
                } else {
                    Ok(Expr::Name(name))
                }
            }
            Some(c) => bail!("unexpected '{}' at column {}", c as char, self.at + 1),
            None => bail!("expression ends early"),
        }
    }

    fn number(&mut self) -> Result<Expr> {
        let start = self.at;
        while self.at < self.text.len() && (self.text[self.at].is_ascii_digit() || self.text[self.at] == b'.') {
            self.at += 1;
        }
        if self.at < self.text.len() && (self.text[self.at] == b'e' || self.text[self.at] == b'E') {
            let mut next = self.at + 1;
            if next < self.text.len() && (self.text[next] == b'+' || self.text[next] == b'-') {
                next += 1;
            }
            if next < self.text.len() && self.text[next].is_ascii_digit() {
                self.at = next;
                while self.at < self.text.len() && self.text[self.at].is_ascii_digit() {
                    self.at += 1;
                }
            }
        }
        let mantissa: f64 = std::str::from_utf8(&self.text[start..self.at])?
            .parse()
            .map_err(|_| anyhow!("bad number at column {}", start + 1))?;
        let suffix_start = self.at;
        while self.at < self.text.len() && self.text[self.at].is_ascii_alphabetic() {
            self.at += 1;
        }
        let suffix = std::str::from_utf8(&self.text[suffix_start..self.at])?.to_ascii_lowercase();
        Ok(Expr::Number(mantissa * scale_suffix(&suffix)?))
    }
}

pub fn scale_suffix(suffix: &str) -> Result<f64> {
    let factor = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            // unit letters such as v or s carry no scale
            Some('v' | 's' | 'h' | 'o') => 1.0,
            Some(_) => bail!("unknown number suffix '{suffix}'"),
        }
    };
    Ok(factor)
}

// PARTIAL EVALUATION

impl Expr {
    /// Folds every name that `known` holds and every constant subtree; names it lacks stay.
    pub fn fold(&self, known: &HashMap<String, f64>) -> Result<Expr> {
        Ok(match self {
            Expr::Number(value) => Expr::Number(*value),
            Expr::Name(name) => match known.get(name) {
                Some(value) => Expr::Number(*value),
                None => Expr::Name(name.clone()),
            },
            Expr::Negate(inner) => match inner.fold(known)? {
                Expr::Number(value) => Expr::Number(-value),
                other => Expr::Negate(Box::new(other)),
            },
            Expr::Binary(op, left, right) => {
                let left = left.fold(known)?;
                let right = right.fold(known)?;
                match (&left, &right) {
                    (Expr::Number(a), Expr::Number(b)) => Expr::Number(apply(*op, *a, *b)?),
                    // Monte Carlo switches are zero at a process corner, so their products vanish
                    (Expr::Number(a), _) if *a == 0.0 && (*op == '*' || *op == '/') => Expr::Number(0.0),
                    (_, Expr::Number(b)) if *b == 0.0 && *op == '*' => Expr::Number(0.0),
                    (Expr::Number(a), _) if *a == 0.0 && *op == '+' => right,
                    (_, Expr::Number(b)) if *b == 0.0 && (*op == '+' || *op == '-') => left,
                    (_, Expr::Number(b)) if *b == 1.0 && (*op == '*' || *op == '/') => left,
                    (Expr::Number(a), _) if *a == 1.0 && *op == '*' => right,
                    _ => Expr::Binary(*op, Box::new(left), Box::new(right)),
                }
            }
            Expr::Call(name, arguments) => {
                let folded = arguments.iter().map(|a| a.fold(known)).collect::<Result<Vec<_>>>()?;
                let numbers: Option<Vec<f64>> =
                    folded.iter().map(|a| if let Expr::Number(v) = a { Some(*v) } else { None }).collect();
                match numbers {
                    Some(values) if !is_random(name) => Expr::Number(call(name, &values)?),
                    _ => Expr::Call(name.clone(), folded),
                }
            }
        })
    }

    pub fn value(&self, known: &HashMap<String, f64>) -> Result<f64> {
        match self.fold(known)? {
            Expr::Number(value) => Ok(value),
            other => Err(anyhow!("expression {other} has unknown names")),
        }
    }

    pub fn names(&self, into: &mut Vec<String>) {
        match self {
            Expr::Number(_) => {}
            Expr::Name(name) => into.push(name.clone()),
            Expr::Negate(inner) => inner.names(into),
            Expr::Binary(_, left, right) => {
                left.names(into);
                right.names(into);
            }
            Expr::Call(_, arguments) => arguments.iter().for_each(|a| a.names(into)),
        }
    }
}

fn is_random(name: &str) -> bool {
    matches!(name, "agauss" | "gauss" | "aunif" | "unif" | "limit")
}

fn apply(op: char, a: f64, b: f64) -> Result<f64> {
    Ok(match op {
        '+' => a + b,
        '-' => a - b,
        '*' => a * b,
        '/' => {
            if b == 0.0 {
                bail!("division by zero");
            }
            a / b
        }
        '^' => a.powf(b),
        _ => bail!("unknown operator {op}"),
    })
}

fn call(name: &str, values: &[f64]) -> Result<f64> {
    let one = || -> Result<f64> {
        if values.len() != 1 {
            bail!("{name} takes one argument, got {}", values.len());
        }
        Ok(values[0])
    };
    Ok(match name {
        "sqrt" => one()?.sqrt(),
        "exp" => one()?.exp(),
        "log" | "ln" => one()?.ln(),
        "log10" => one()?.log10(),
        "abs" => one()?.abs(),
        "int" => one()?.trunc(),
        "min" if values.len() == 2 => values[0].min(values[1]),
        "max" if values.len() == 2 => values[0].max(values[1]),
        "pow" | "pwr" if values.len() == 2 => values[0].powf(values[1]),
        _ => bail!("unknown function {name} with {} arguments", values.len()),
    })
}

// PRINTING

fn precedence(expr: &Expr) -> u8 {
    match expr {
        Expr::Binary('+' | '-', ..) => 1,
        Expr::Binary('*' | '/', ..) => 2,
        Expr::Negate(_) => 3,
        Expr::Binary('^', ..) => 4,
        _ => 5,
    }
}

pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    if !value.is_finite() {
        return format!("{value}");
    }
    if value.fract() == 0.0 && value.abs() < 1e9 {
        return format!("{}", value as i64);
    }
    // the shortest text that reads back as the same double, because some bins' terms cancel
    // to 1e-15 and a rounded term changes the sign of their sum
    let text = format!("{value:e}");
    match text.split_once('e') {
        Some((mantissa, "0")) => mantissa.to_string(),
        _ => text,
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Number(value) => write!(f, "{}", number(*value)),
            Expr::Name(name) => write!(f, "{name}"),
            Expr::Negate(inner) => {
                if precedence(inner) < 4 { write!(f, "-({inner})") } else { write!(f, "-{inner}") }
            }
            Expr::Binary(op, left, right) => {
                let mine = precedence(self);
                let tight_right = *op == '-' || *op == '/' || *op == '^';
                if precedence(left) < mine || (*op == '^' && precedence(left) <= mine) {
                    write!(f, "({left})")?;
                } else {
                    write!(f, "{left}")?;
                }
                write!(f, "{op}")?;
                if precedence(right) < mine || (tight_right && precedence(right) == mine) {
                    write!(f, "({right})")
                } else {
                    write!(f, "{right}")
                }
            }
            Expr::Call(name, arguments) => {
                write!(f, "{name}(")?;
                for (index, argument) in arguments.iter().enumerate() {
                    if index > 0 {
                        write!(f, ",")?;
                    }
                    write!(f, "{argument}")?;
                }
                write!(f, ")")
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn known(pairs: &[(&str, f64)]) -> HashMap<String, f64> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn precedence_and_suffixes() {
        let e = parse("{1+2*3^2-4/2}").unwrap();
        assert_eq!(e.value(&HashMap::new()).unwrap(), 17.0);
        assert!((parse("2.5u").unwrap().value(&HashMap::new()).unwrap() - 2.5e-6).abs() < 1e-18);
        assert_eq!(parse("1meg").unwrap().value(&HashMap::new()).unwrap(), 1e6);
        assert_eq!(parse("-2**2").unwrap().value(&HashMap::new()).unwrap(), -4.0);
        assert!((parse("1.2E-7").unwrap().value(&HashMap::new()).unwrap() - 1.2e-7).abs() < 1e-20);
    }

    #[test]
    fn monte_carlo_terms_fold_away() {
        let e = parse("{sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_mc}").unwrap();
        let k = known(&[("sw_vth0", 0.012), ("sw_mm", 3.3e-3), ("mismatch_factor", 1.0), ("mc_mm_switch", 0.0), ("sw_mc", 0.0)]);
        assert_eq!(e.fold(&k).unwrap(), Expr::Number(0.012));
    }

    #[test]
    fn instance_names_stay_and_print_back() {
        let e = parse("{89.1*nf/w+443.5}").unwrap();
        let folded = e.fold(&HashMap::new()).unwrap();
        let again = parse(&folded.to_string()).unwrap();
        let k = known(&[("nf", 2.0), ("w", 0.5)]);
        assert_eq!(again.value(&k).unwrap(), e.value(&k).unwrap());
        let e = parse("a-(b-c)/(d*e)^2").unwrap();
        let k = known(&[("a", 1.0), ("b", 2.0), ("c", 5.0), ("d", 3.0), ("e", 0.5)]);
        assert_eq!(parse(&e.to_string()).unwrap().value(&k).unwrap(), e.value(&k).unwrap());
    }

    #[test]
    fn garbled_expressions_fail() {
        assert!(parse("{1+*2}").is_err());
        assert!(parse("(1+2").is_err());
        assert!(parse("3 4").is_err());
        assert!(parse("1/0").unwrap().value(&HashMap::new()).is_err());
        assert!(parse("x+1").unwrap().value(&HashMap::new()).is_err());
    }
}
