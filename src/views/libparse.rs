//! A small Liberty reader: groups, simple and complex attributes. Enough to
//! read back timing tables for the re-simulation check.
use std::path::Path;

#[derive(Debug, Clone, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, Vec<String>)>,
    /// Per attribute: written `name (args);` (complex) rather than `name : value;`.
    pub complex: Vec<bool>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attr(&self, k: &str) -> Option<&Vec<String>> {
        self.attrs.iter().find(|a| a.0 == k).map(|a| &a.1)
    }
    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
    /// values ("a, b", "c, d") as a table.
    pub fn table(&self) -> Result<Vec<Vec<f64>>, String> {
        let v = self.attr("values").ok_or(format!("{} without values", self.kind))?;
        v.iter().map(|row| row.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| format!("bad number '{}' in {}", show(x.trim()), self.kind))).collect()).collect()
    }
}

impl Group {
    /// The group as Liberty text (each level indented two spaces): what
    /// `parse` reads back to an equal group. Values are quoted where they
    /// hold anything but a plain word or number.
    pub fn write(&self, depth: usize) -> String {
        let q = |v: &str| if !v.is_empty() && v.chars().all(|c| c.is_alphanumeric() || "_.+-".contains(c)) { v.to_string() } else { format!("\"{v}\"") };
        let pad = "  ".repeat(depth);
        let mut o = format!("{pad}{} ({}) {{\n", self.kind, self.args.iter().map(|a| q(a)).collect::<Vec<_>>().join(", "));
        for (k, (name, vals)) in self.attrs.iter().enumerate() {
            if self.complex.get(k).copied().unwrap_or(vals.len() != 1) {
                o += &format!("{pad}  {name} ({});\n", vals.iter().map(|a| q(a)).collect::<Vec<_>>().join(", "));
            } else {
                o += &format!("{pad}  {name} : {};\n", q(&vals[0]));
            }
        }
        for g in &self.groups { o += &g.write(depth + 1); }
        o + &format!("{pad}}}\n")
    }
    /// Set attribute `k` to one simple value (added when absent).
    pub fn set(&mut self, k: &str, v: &str) {
        match self.attrs.iter().position(|a| a.0 == k) {
            Some(i) => self.attrs[i].1 = vec![v.to_string()],
            None => { self.attrs.push((k.to_string(), vec![v.to_string()])); self.complex.push(false); }
        }
    }
    /// Replace a table's `values` (rows of numbers).
    pub fn set_table(&mut self, t: &[Vec<f64>]) {
        let rows: Vec<String> = t.iter().map(|r| r.iter().map(|x| format!("{x}")).collect::<Vec<_>>().join(", ")).collect();
        match self.attrs.iter().position(|a| a.0 == "values") {
            Some(i) => { self.attrs[i].1 = rows; self.complex[i] = true; }
            None => { self.attrs.push(("values".into(), rows)); self.complex.push(true); }
        }
    }
}

/// A piece of input in a message: one line, at most 40 characters.
pub fn show(s: &str) -> String {
    let s = s.replace('\n', "\\n");
    match s.char_indices().nth(40) { Some((i, _)) => format!("{}...", &s[..i]), None => s }
}

fn tokens(text: &str) -> Result<Vec<String>, String> {
    // Bytes, not chars: every delimiter is ASCII, so slices stay on UTF-8 boundaries.
    let c = text.as_bytes();
    let mut out = Vec::with_capacity(c.len() / 8);
    let mut i = 0;
    while i < c.len() {
        let ch = c[i];
        if ch == b'/' && c.get(i + 1) == Some(&b'*') {
            i += 2;
            while i + 1 < c.len() && !(c[i] == b'*' && c[i + 1] == b'/') { i += 1; }
            i += 2;
        } else if ch == b'\\' || ch.is_ascii_whitespace() || ch == b',' {
            i += 1;
        } else if ch == b'"' {
            let s = i + 1;
            i += 1;
            while i < c.len() && c[i] != b'"' { i += 1; }
            if i >= c.len() { return Err("unterminated string".into()); }
            let mut t = String::with_capacity(i - s + 1);
            t.push('"');
            t.push_str(&text[s..i]);
            out.push(t);
            i += 1;
        } else if b"(){};:".contains(&ch) {
            out.push((ch as char).to_string());
            i += 1;
        } else {
            let s = i;
            while i < c.len() && !c[i].is_ascii_whitespace() && !b"(){};:,\"".contains(&c[i]) { i += 1; }
            out.push(text[s..i].to_string());
        }
    }
    Ok(out)
}

fn unq(s: &str) -> String { s.strip_prefix('"').unwrap_or(s).to_string() }

pub fn parse(text: &str) -> Result<Group, String> {
    let t = tokens(text)?;
    let mut i = 0;
    // Tokens may be strings with line breaks: the message stays one line.
    group(&t, &mut i, 0).map_err(|e| e.replace('\n', "\\n"))
}

/// One group at nesting `depth` (bounded: deep nesting would overflow the stack).
fn group(t: &[String], i: &mut usize, depth: usize) -> Result<Group, String> {
    if depth >= crate::limits::LIBERTY_DEPTH {
        return Err(format!("groups nested deeper than {} levels (limit)", crate::limits::LIBERTY_DEPTH));
    }
    let kind = t.get(*i).ok_or("unexpected end")?.clone();
    *i += 1;
    if t.get(*i).map(|s| s.as_str()) != Some("(") { return Err(format!("expected '(' after {kind}")); }
    *i += 1;
    let mut args = Vec::new();
    while t.get(*i).map(|s| s.as_str()) != Some(")") {
        args.push(unq(t.get(*i).ok_or("unexpected end")?));
        *i += 1;
    }
    *i += 1;
    if t.get(*i).map(|s| s.as_str()) != Some("{") { return Err(format!("expected '{{' after {kind} (...)")); }
    *i += 1;
    let mut g = Group { kind, args, ..Default::default() };
    loop {
        let tok = t.get(*i).ok_or(format!("unterminated group {}", g.kind))?.clone();
        if tok == "}" { *i += 1; return Ok(g); }
        match t.get(*i + 1).map(|s| s.as_str()) {
            Some(":") => {
                let v = unq(t.get(*i + 2).ok_or("unexpected end")?);
                *i += 3;
                if t.get(*i).map(|s| s.as_str()) == Some(";") { *i += 1; }
                g.attrs.push((tok, vec![v]));
                g.complex.push(false);
            }
            Some("(") => {
                // complex attribute `name (args);` or a group `name (args) { ... }`
                let mut j = *i + 2;
                while t.get(j).map(|s| s.as_str()) != Some(")") { if j >= t.len() { return Err("unterminated (".into()); } j += 1; }
                if t.get(j + 1).map(|s| s.as_str()) == Some("{") {
                    g.groups.push(group(t, i, depth + 1)?);
                } else {
                    g.attrs.push((tok, t[*i + 2..j].iter().map(|s| unq(s)).collect()));
                    g.complex.push(true);
                    *i = j + 1;
                    if t.get(*i).map(|s| s.as_str()) == Some(";") { *i += 1; }
                }
            }
            _ => return Err(format!("unexpected '{tok}' in group {}", g.kind)),
        }
    }
}

/// Read a Liberty file as its library head (everything but the cell groups,
/// closed by its brace) and its top-level cell groups, parsed in parallel:
/// each cell's text is cut out first, so a 13 MB library needs no single
/// token list. Errors name the file (and the cell's line).
pub fn read_split(path: &Path) -> Result<(Group, Vec<Group>), String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read Liberty: {e}", path.display()))?;
    let b = text.as_bytes();
    let mut starts = Vec::new();
    let mut i = 0;
    // Top-level cells sit at brace depth 1 (inside library (...) { }).
    let mut depth = 0i32;
    let (mut in_str, mut in_cmt) = (false, false);
    while i < b.len() {
        let c = b[i];
        if in_cmt { if c == b'*' && b.get(i + 1) == Some(&b'/') { in_cmt = false; i += 1; } }
        else if in_str { if c == b'"' { in_str = false; } }
        else {
            match c {
                b'"' => in_str = true,
                b'/' if b.get(i + 1) == Some(&b'*') => { in_cmt = true; i += 1; }
                b'{' => depth += 1,
                b'}' => { depth -= 1; if depth == 1 { if let Some(s) = starts.last_mut() { if let (_, None) = s { s.1 = Some(i + 1); } } } }
                b'c' if depth == 1 && text[i..].starts_with("cell") && (i == 0 || !(b[i - 1] as char).is_alphanumeric() && b[i - 1] != b'_')
                    && text[i + 4..].trim_start().starts_with('(') => starts.push((i, None)),
                _ => {}
            }
        }
        i += 1;
    }
    if depth != 0 { return Err(format!("{}: unbalanced braces in Liberty", path.display())); }
    // An empty or truncated file would otherwise report every LEF cell as missing.
    if !text.trim_start().starts_with("library") && !text.contains("library (") && !text.contains("library(") {
        return Err(format!("{}: no library group (not a Liberty file)", path.display()));
    }
    if starts.is_empty() { return Err(format!("{}: Liberty library without cell groups", path.display())); }
    use rayon::prelude::*;
    let cells = starts.par_iter().map(|&(s, e)| {
        let e = e.ok_or_else(|| format!("{}: unterminated cell group", path.display()))?;
        parse(&text[s..e]).map_err(|er| {
            let line = text[..s].matches('\n').count() + 1;
            format!("{}: cell at line {line}: {er}", path.display())
        })
    }).collect::<Result<Vec<_>, String>>()?;
    // The head: the text with every cell cut out (templates, units, conditions).
    let mut head = String::new();
    let mut at = 0;
    for &(s, e) in &starts { head.push_str(&text[at..s]); at = e.unwrap_or(s); }
    head.push_str(&text[at..]);
    let head = parse(&head).map_err(|er| format!("{}: library head: {er}", path.display()))?;
    if head.kind != "library" { return Err(format!("{}: top group is {}, not library", path.display(), show(&head.kind))); }
    Ok((head, cells))
}

#[cfg(test)]
mod tests {
    #[test]
    fn groups_attributes_tables() {
        let g = super::parse("/* c */ library (x) {\n  a : 1;\n  index_1 (\"1, 2\");\n  cell (c) {\n    t (tmpl) {\n      values (\"1, 2\", \\\n \"3, 4\");\n    }\n  }\n}").unwrap();
        assert_eq!(g.attr("a").unwrap()[0], "1");
        let t = g.children("cell").next().unwrap().children("t").next().unwrap();
        assert_eq!(t.table().unwrap(), vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
    }
    #[test]
    fn written_group_reads_back_equal() {
        let g = super::parse("library (x) {\n  a : 1;\n  f : \"!(A&B)\";\n  index_1 (\"1\");\n  capacitive_load_unit (1, pf);\n  cell (c) {\n    t (tmpl) {\n      values (\"1, 2\", \"3, 4\");\n    }\n  }\n}").unwrap();
        let back = super::parse(&g.write(0)).unwrap();
        assert_eq!(format!("{back:?}"), format!("{g:?}"));
    }
    #[test]
    fn broken_input_is_an_error() {
        assert!(super::parse("library (x) { a : 1; cell (c) {").is_err());
        assert!(super::parse("library (x) { t (u) { values (\"1, x\"); } }").unwrap().children("t").next().unwrap().table().is_err());
    }
}
