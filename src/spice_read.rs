//! A reader for the netlists the crate writes.

use std::fmt;

/// The subcircuits of one netlist file.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Deck {
    pub subckts: Vec<Subckt>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    pub instances: Vec<Instance>,
    pub line: usize,
}

/// A subcircuit instance (`x` line): its nets, the model or subcircuit it calls and its parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    /// Keys are lowercase, values as written.
    pub params: Vec<(String, String)>,
    pub line: usize,
}

/// A line the reader does not accept, numbered from 1.
#[derive(Clone, Debug, PartialEq)]
pub struct SpiceError {
    pub line: usize,
    pub reason: String,
}

impl fmt::Display for SpiceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "line {}: {}", self.line, self.reason)
    }
}

impl std::error::Error for SpiceError {}

impl Deck {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|subckt| subckt.name == name)
    }
}

/// Reads `.subckt` blocks of `x` instances. Anything else except comments and `.end` is refused,
/// because a line we skip could hold a device the check would then never see.
pub fn parse(text: &str) -> Result<Deck, SpiceError> {
    let mut deck = Deck::default();
    let mut open: Option<Subckt> = None;
    let mut ended = false;

    for (line, content) in logical_lines(text)? {
        let fail = |reason: String| SpiceError { line, reason };
        let tokens: Vec<&str> = content.split_whitespace().collect();
        let keyword = tokens[0].to_ascii_lowercase();
        if ended {
            return Err(fail(format!("`{}` after .end", tokens[0])));
        }

        match keyword.as_str() {
            ".subckt" => {
                if let Some(outer) = &open {
                    return Err(fail(format!(".subckt inside .subckt {}", outer.name)));
                }
                let name = tokens.get(1).ok_or_else(|| fail(".subckt without a name".into()))?;
                if let Some(token) = tokens[1..].iter().find(|token| token.contains('=')) {
                    return Err(fail(format!("subcircuit parameters are not supported (`{token}`)")));
                }
                if deck.subckt(name).is_some() {
                    return Err(fail(format!("a second .subckt {name}")));
                }
                let pins = tokens[2..].iter().map(|pin| pin.to_string()).collect();
                open = Some(Subckt { name: name.to_string(), pins, instances: Vec::new(), line });
            }
            ".ends" => {
                let subckt = open.take().ok_or_else(|| fail(".ends without .subckt".into()))?;
                match tokens.get(1) {
                    Some(name) if *name != subckt.name => {
                        return Err(fail(format!(".ends {name} closes .subckt {}", subckt.name)));
                    }
                    _ if tokens.len() > 2 => return Err(fail("text after .ends".into())),
                    _ => deck.subckts.push(subckt),
                }
            }
            ".end" => {
                if let Some(subckt) = &open {
                    return Err(fail(format!(".subckt {} has no .ends before .end", subckt.name)));
                }
                ended = true;
            }
            _ if keyword.starts_with('x') => {
                let subckt = open.as_mut().ok_or_else(|| fail(format!("instance {} outside a .subckt", tokens[0])))?;
                let instance = instance(&tokens, line).map_err(fail)?;
                if subckt.instances.iter().any(|other| other.name.eq_ignore_ascii_case(&instance.name)) {
                    return Err(fail(format!("a second instance {}", instance.name)));
                }
                subckt.instances.push(instance);
            }
            _ if keyword.starts_with('.') => return Err(fail(format!("unsupported control line {}", tokens[0]))),
            _ => return Err(fail(format!("unsupported element {}", tokens[0]))),
        }
    }

    if let Some(subckt) = open {
        return Err(SpiceError { line: subckt.line, reason: format!(".subckt {} has no .ends", subckt.name) });
    }
    Ok(deck)
}

/// Joins `+` continuations and drops comments and blank lines. Each line keeps the number it starts on.
fn logical_lines(text: &str) -> Result<Vec<(usize, String)>, SpiceError> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match trimmed.strip_prefix('+') {
            Some(rest) => match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest);
                }
                None => return Err(SpiceError { line: index + 1, reason: "continuation line with nothing to continue".into() }),
            },
            None => lines.push((index + 1, trimmed.to_string())),
        }
    }
    Ok(lines)
}

fn instance(tokens: &[&str], line: usize) -> Result<Instance, String> {
    let name = tokens[0];
    let positional: Vec<&str> = tokens[1..].iter().copied().take_while(|token| !token.contains('=')).collect();
    let mut params = Vec::new();
    for token in &tokens[1 + positional.len()..] {
        let (key, value) = token.split_once('=').ok_or_else(|| format!("{name}: `{token}` after the parameters"))?;
        if key.is_empty() || value.is_empty() || value.contains('=') {
            return Err(format!("{name}: `{token}` is not key=value"));
        }
        let key = key.to_ascii_lowercase();
        if params.iter().any(|(other, _)| *other == key) {
            return Err(format!("{name}: {key} is given twice"));
        }
        params.push((key, value.to_string()));
    }

    let (model, nets) = positional.split_last().ok_or_else(|| format!("{name} has no model"))?;
    if nets.is_empty() {
        return Err(format!("{name} has no nets"));
    }
    Ok(Instance { name: name.to_string(), nets: nets.iter().map(|net| net.to_string()).collect(), model: model.to_string(), params, line })
}

#[cfg(test)]
mod tests {
    use super::*;

    const MIRROR: &str = "\
* simple mirror
.subckt simple_mirror_n1x4 iin
+ iout vss
xm1 iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
* the output device
xm2 iout iin vss vss sky130_fd_pr__nfet_01v8
+ W=16 l=1 nf=8
.ends simple_mirror_n1x4
.end
";

    #[test]
    fn reads_a_mirror() {
        let deck = parse(MIRROR).unwrap();
        let subckt = deck.subckt("simple_mirror_n1x4").unwrap();
        assert_eq!(subckt.pins, ["iin", "iout", "vss"]);
        assert_eq!(subckt.instances.len(), 2);
        let output = &subckt.instances[1];
        assert_eq!(output.nets, ["iout", "iin", "vss", "vss"]);
        assert_eq!(output.model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(output.params[0], ("w".to_string(), "16".to_string()));
        assert_eq!(output.line, 6);
    }

    #[test]
    fn refuses_what_it_cannot_read() {
        let cases = [
            (MIRROR.replace(".ends simple_mirror_n1x4\n", ""), "has no .ends"),
            (MIRROR.replace("xm1", "m1"), "unsupported element"),
            (MIRROR.replace("l=1 nf=2", "l=1 nf=2 $ input"), "after the parameters"),
            (MIRROR.replace("w=4", "w="), "not key=value"),
            (MIRROR.replace("nf=2", "nf=2 l=2"), "given twice"),
            (MIRROR.replace("* simple mirror\n", "+ junk\n"), "nothing to continue"),
            (MIRROR.replace(".end\n", ".end\nxm3 a b c d m\n"), "after .end"),
            (MIRROR.replace("* the output device", ".include other.spice"), "unsupported control line"),
            (MIRROR.replace(".ends simple_mirror_n1x4", ".ends other"), "closes"),
            (format!("{MIRROR}xm9 a b\n"), "after .end"),
        ];
        for (text, reason) in cases {
            let error = parse(&text).unwrap_err();
            assert!(error.reason.contains(reason), "{reason}: {error}");
        }
    }
}
