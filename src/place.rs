//! Row patterns: which member's finger pair sits in each slot of a matched row.

use crate::Error;

/// How the members of a matched group share a row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Style {
    /// Members spread as evenly as the row allows, mirror-symmetric about its centre.
    Interdigitated,
    /// Mirror-symmetric groups of ABBA, as in `A B B A A B B A`.
    CommonCentroid,
}

/// One finger pair of a row: two fingers around a shared drain strip.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Member(usize),
    Dummy,
}

/// The finger-pair pattern of one row, dummies included.
///
/// Every member gets `ratio[i] * fingers / 2` pairs, and the row ends in a dummy at both
/// sides. The pattern is a palindrome, so every member's centroid is the row's centre.
///
/// ```
/// use lazymirror::place::{pattern, Slot, Style};
/// let row = pattern(&[1, 1], 4, Style::CommonCentroid).unwrap();
/// let text: String = row.iter().map(|slot| match slot { Slot::Member(0) => 'A', Slot::Member(_) => 'B', Slot::Dummy => 'D' }).collect();
/// assert_eq!(text, "DABBAD");
/// ```
pub fn pattern(ratio: &[u32], fingers: u32, style: Style) -> Result<Vec<Slot>, Error> {
    if ratio.is_empty() || ratio.iter().any(|&units| units == 0) {
        return Err(Error::Place(format!("ratio {ratio:?} needs a positive number of units for every member")));
    }
    if fingers % 2 != 0 {
        return Err(Error::Place(format!(
            "{fingers} fingers per unit: the row shares every drain between two fingers of one device, so units need an even finger count"
        )));
    }
    let pairs: Vec<u32> = ratio.iter().map(|&units| units * fingers / 2).collect();
    let core = match style {
        Style::Interdigitated => palindrome(&pairs),
        Style::CommonCentroid => {
            let halves: Vec<u32> = pairs.iter().map(|&count| count / 2).collect();
            if pairs.iter().all(|count| count % 2 == 0) && halves.iter().filter(|&&count| count % 2 == 1).count() <= 1 {
                palindrome(&halves).map(|half| [half.clone(), half].concat())
            } else {
                palindrome(&pairs)
            }
        }
    }
    .ok_or_else(|| {
        Error::Place(format!(
            "ratio {ratio:?} with {fingers} fingers per unit gives {pairs:?} finger pairs; a {style:?} row needs at most one member with an odd count"
        ))
    })?;
    let mut row = vec![Slot::Dummy];
    row.extend(core.into_iter().map(Slot::Member));
    row.push(Slot::Dummy);
    Ok(row)
}

/// A palindrome holding `counts[i]` copies of member i, spread evenly, or None when
/// more than one count is odd.
fn palindrome(counts: &[u32]) -> Option<Vec<usize>> {
    let odd: Vec<usize> = (0..counts.len()).filter(|&i| counts[i] % 2 == 1).collect();
    if odd.len() > 1 {
        return None;
    }
    let half: Vec<u32> = counts.iter().map(|count| count / 2).collect();
    let total: u32 = half.iter().sum();
    let mut placed = vec![0u32; counts.len()];
    let mut left = Vec::with_capacity(total as usize);
    for position in 0..total {
        // the member furthest behind an even spread goes next
        let shortfall = |i: usize| (half[i] * (position + 1)) as i64 - (placed[i] * total) as i64;
        let member = (0..counts.len())
            .filter(|&i| placed[i] < half[i])
            .max_by(|&a, &b| shortfall(a).cmp(&shortfall(b)).then(b.cmp(&a)))?;
        placed[member] += 1;
        left.push(member);
    }
    let mut row = left.clone();
    row.extend(odd);
    row.extend(left.iter().rev());
    Some(row)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn text(row: &[Slot]) -> String {
        row.iter()
            .map(|slot| match slot {
                Slot::Dummy => 'D',
                Slot::Member(i) => (b'A' + *i as u8) as char,
            })
            .collect()
    }

    #[test]
    fn patterns() {
        assert_eq!(text(&pattern(&[1, 1], 4, Style::Interdigitated).unwrap()), "DABBAD");
        assert_eq!(text(&pattern(&[1, 1], 8, Style::Interdigitated).unwrap()), "DABABBABAD");
        assert_eq!(text(&pattern(&[1, 1], 8, Style::CommonCentroid).unwrap()), "DABBAABBAD");
        assert_eq!(text(&pattern(&[1, 4], 2, Style::Interdigitated).unwrap()), "DBBABBD");
        assert_eq!(text(&pattern(&[4, 1], 2, Style::Interdigitated).unwrap()), "DAABAAD");
    }

    #[test]
    fn unplaceable() {
        assert!(pattern(&[1, 1], 2, Style::Interdigitated).is_err());
        assert!(pattern(&[1, 1], 3, Style::Interdigitated).is_err());
        assert!(pattern(&[1, 0], 2, Style::Interdigitated).is_err());
        assert!(pattern(&[], 2, Style::Interdigitated).is_err());
    }

    #[test]
    fn centroids_are_central() {
        for ratio in [[1u32, 1], [1, 4], [2, 3], [4, 1]] {
            let Ok(row) = pattern(&ratio, 4, Style::Interdigitated) else { continue };
            let length = row.len() as i64;
            for member in 0..2 {
                let spots: Vec<i64> = (0..row.len()).filter(|&i| row[i] == Slot::Member(member)).map(|i| i as i64).collect();
                assert_eq!(2 * spots.iter().sum::<i64>(), spots.len() as i64 * (length - 1), "{ratio:?}");
            }
        }
    }
}
