//! The worst-corner picker, given unequal corners in both orders.

use luncoil::sizing::worst::{Sense, worst};

fn picks(figures: &[f64], sense: Sense, expected: Option<usize>) {
    assert_eq!(
        worst(figures, sense),
        expected,
        "picked the wrong corner of {figures:?} ({sense:?})"
    );
}

#[test]
fn greatest_is_worst_for_a_row_with_a_greatest_value() {
    picks(&[3.1, 3.4], Sense::Greatest, Some(1));
    picks(&[3.4, 3.1], Sense::Greatest, Some(0));
    picks(&[1.0, 1.5, 1.2], Sense::Greatest, Some(1));
}

#[test]
fn least_is_worst_for_a_row_with_a_least_value() {
    picks(&[0.64, 0.59], Sense::Least, Some(1));
    picks(&[0.59, 0.64], Sense::Least, Some(0));
    picks(&[0.7, 0.9, 0.61, 0.8, 0.65], Sense::Least, Some(2));
}

#[test]
fn a_corner_just_worse_is_picked() {
    picks(&[1.5, 1.5 + 1e-9], Sense::Greatest, Some(1));
    picks(&[0.6, 0.6 - 1e-9], Sense::Least, Some(1));
}

#[test]
fn equal_corners_give_the_first() {
    picks(&[2.0, 2.0, 2.0], Sense::Greatest, Some(0));
}

#[test]
fn a_failed_measure_is_the_worst() {
    picks(&[0.7, f64::NAN, 0.5], Sense::Least, Some(1));
    picks(&[f64::NAN, 0.5], Sense::Greatest, Some(0));
    picks(&[0.5, f64::NAN], Sense::Greatest, Some(1));
}

#[test]
fn no_corners_give_none() {
    picks(&[], Sense::Least, None);
}
