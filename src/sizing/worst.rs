//! The worst-corner picker.

/// Which way a figure fails: above a greatest value or below a least one.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Greatest,
    Least,
}

/// Index of the worst of the figures: the greatest for a row with a greatest
/// value, the least for one with a least. A figure that is not a number is the
/// worst of all, because it is a measure that failed. None for no figures.
pub fn worst(figures: &[f64], sense: Sense) -> Option<usize> {
    let mut pick: Option<usize> = None;
    for (index, figure) in figures.iter().enumerate() {
        let Some(best) = pick else {
            pick = Some(index);
            continue;
        };
        if figures[best].is_nan() {
            break;
        }
        let worse = figure.is_nan()
            || match sense {
                Sense::Greatest => *figure > figures[best],
                Sense::Least => *figure < figures[best],
            };
        if worse {
            pick = Some(index);
        }
    }
    pick
}
