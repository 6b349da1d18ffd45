//! Liberty boolean expressions (`function`, `when`, `switch_function`) read
//! into [`Expr`]: `!A` and `A'` (not), `&`, `*` or a space (and), `|`, `+`
//! (or), `^` (xor), parentheses, the constants 0 and 1.
use super::verilog::Expr;

/// Parse `s`; errors name the expression.
pub fn parse(s: &str) -> Result<Expr, String> {
    let toks = tokens(s)?;
    let mut i = 0;
    let e = or(&toks, &mut i, s)?;
    if i != toks.len() {
        return Err(format!("'{s}': unexpected '{}'", toks[i]));
    }
    Ok(e)
}

fn tokens(s: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut cur = String::new();
    for ch in s.chars() {
        if ch.is_alphanumeric() || ch == '_' || ch == '[' || ch == ']' || ch == '.' {
            cur.push(ch);
            continue;
        }
        if !cur.is_empty() { out.push(std::mem::take(&mut cur)); }
        match ch {
            ' ' | '\t' => out.push(" ".into()),
            '!' | '\'' | '&' | '*' | '|' | '+' | '^' | '(' | ')' => out.push(ch.to_string()),
            '"' => {}
            _ => return Err(format!("'{s}': unexpected character '{ch}'")),
        }
    }
    if !cur.is_empty() { out.push(cur); }
    // A space is an AND only between two operands: drop the others.
    let mut t: Vec<String> = Vec::new();
    for (k, x) in out.iter().enumerate() {
        if x != " " { t.push(x.clone()); continue; }
        let prev = t.last().map(|p| p.as_str());
        let next = out[k + 1..].iter().find(|y| *y != " ").map(|y| y.as_str());
        let ends = |p: Option<&str>| p.is_some_and(|p| p == ")" || p == "'" || !"!&*|+^(".contains(p));
        let starts = |n: Option<&str>| n.is_some_and(|n| n == "(" || n == "!" || !"'&*|+^)".contains(n));
        if ends(prev) && starts(next) { t.push("*".into()); }
    }
    if t.is_empty() { return Err(format!("'{s}': empty expression")); }
    Ok(t)
}

fn or(t: &[String], i: &mut usize, s: &str) -> Result<Expr, String> {
    let mut e = xor(t, i, s)?;
    while matches!(t.get(*i).map(|x| x.as_str()), Some("|" | "+")) {
        *i += 1;
        e = Expr::Or(Box::new(e), Box::new(xor(t, i, s)?));
    }
    Ok(e)
}

fn xor(t: &[String], i: &mut usize, s: &str) -> Result<Expr, String> {
    let mut e = and(t, i, s)?;
    while t.get(*i).map(|x| x.as_str()) == Some("^") {
        *i += 1;
        e = Expr::Xor(Box::new(e), Box::new(and(t, i, s)?));
    }
    Ok(e)
}

fn and(t: &[String], i: &mut usize, s: &str) -> Result<Expr, String> {
    let mut e = unary(t, i, s)?;
    while matches!(t.get(*i).map(|x| x.as_str()), Some("&" | "*")) {
        *i += 1;
        e = Expr::And(Box::new(e), Box::new(unary(t, i, s)?));
    }
    Ok(e)
}

fn unary(t: &[String], i: &mut usize, s: &str) -> Result<Expr, String> {
    let tok = t.get(*i).ok_or(format!("'{s}': ends early"))?.clone();
    *i += 1;
    let mut e = match tok.as_str() {
        "!" => Expr::Not(Box::new(unary(t, i, s)?)),
        "(" => {
            let e = or(t, i, s)?;
            if t.get(*i).map(|x| x.as_str()) != Some(")") { return Err(format!("'{s}': missing ')'")); }
            *i += 1;
            e
        }
        "0" => Expr::Const(false),
        "1" => Expr::Const(true),
        x if x.chars().next().is_some_and(|c| c.is_alphabetic() || c == '_') => Expr::Var(x.to_string()),
        x => return Err(format!("'{s}': unexpected '{x}'")),
    };
    while t.get(*i).map(|x| x.as_str()) == Some("'") {
        *i += 1;
        e = Expr::Not(Box::new(e));
    }
    Ok(e)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;
    fn ev(s: &str, v: &[(&str, bool)]) -> bool {
        let env: BTreeMap<String, bool> = v.iter().map(|(k, b)| (k.to_string(), *b)).collect();
        super::parse(s).unwrap().eval(&env).unwrap()
    }
    #[test]
    fn operators() {
        assert!(!ev("!((A&B))", &[("A", true), ("B", true)]));
        assert!(ev("(A0&!S) | (A1&S)", &[("A0", false), ("A1", true), ("S", true)]));
        assert!(ev("A B'", &[("A", true), ("B", false)]));
        assert!(ev("A^B", &[("A", true), ("B", false)]));
        assert!(ev("1", &[]));
        assert!(super::parse("A&").is_err() && super::parse("(A").is_err() && super::parse("").is_err());
    }
}
