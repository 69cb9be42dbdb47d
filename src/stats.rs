fn all_finite(values: &[f64]) -> Result<(), String> {
    match values.iter().find(|value| !value.is_finite()) {
        Some(bad) => Err(format!("value {} is not finite", bad)),
        None => Ok(()),
    }
}

pub fn mean(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() {
        return Err("no values to average".into());
    }
    all_finite(values)?;
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

/// The sample standard deviation, dividing by n - 1.
pub fn sample_sigma(values: &[f64]) -> Result<f64, String> {
    if values.len() < 2 {
        return Err(format!("a sample sigma needs at least 2 values, not {}", values.len()));
    }
    let mean = mean(values)?;
    let squares: f64 = values.iter().map(|value| (value - mean).powi(2)).sum();
    Ok((squares / (values.len() - 1) as f64).sqrt())
}

fn check_axis(name: &str, index: &[f64]) -> Result<(), String> {
    if index.len() < 2 {
        return Err(format!("{} has {} entries; interpolation needs at least 2", name, index.len()));
    }
    all_finite(index).map_err(|message| format!("{}: {}", name, message))?;
    if let Some(pair) = index.windows(2).find(|pair| pair[1] <= pair[0]) {
        return Err(format!("{} does not rise strictly: {} then {}", name, pair[0], pair[1]));
    }
    Ok(())
}

/// The interval holding the point and the point's fraction of it. A point on
/// the last entry falls in the last interval at fraction 1.
fn interval(name: &str, index: &[f64], point: f64) -> Result<(usize, f64), String> {
    let last = index.len() - 1;
    if !point.is_finite() || point < index[0] || point > index[last] {
        return Err(format!("{} lies outside {}, {} to {}", point, name, index[0], index[last]));
    }
    let i = index[1..last].iter().take_while(|entry| **entry <= point).count();
    Ok((i, (point - index[i]) / (index[i + 1] - index[i])))
}

/// The entries around a point along one axis with their weights; an axis
/// of one entry is read at that entry alone.
pub fn weights(index: &[f64], point: f64) -> Result<[(usize, f64); 2], String> {
    if let [only] = index {
        if !only.is_finite() || (point - only).abs() > 1e-6 * only.abs() {
            return Err(format!("{} is not the one entry {}", point, only));
        }
        return Ok([(0, 1.0), (0, 0.0)]);
    }
    check_axis("index", index)?;
    let (i, dx) = interval("index", index, point)?;
    Ok([(i, 1.0 - dx), (i + 1, dx)])
}

/// Bilinear interpolation of `values[i][j]` at (index_1[i], index_2[j]), in
/// the form OpenSTA uses for a two-dimensional table. No extrapolation.
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64, String> {
    check_axis("index_1", index_1)?;
    check_axis("index_2", index_2)?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        return Err(format!("values do not form a {} by {} grid", index_1.len(), index_2.len()));
    }
    for row in values {
        all_finite(row)?;
    }

    let (i, dx) = interval("index_1", index_1, x)?;
    let (j, dy) = interval("index_2", index_2, y)?;
    Ok((1.0 - dx) * (1.0 - dy) * values[i][j]
        + dx * (1.0 - dy) * values[i + 1][j]
        + dx * dy * values[i + 1][j + 1]
        + (1.0 - dx) * dy * values[i][j + 1])
}

/// Linear interpolation of a one-dimensional table. No extrapolation.
pub fn linear(index: &[f64], values: &[f64], x: f64) -> Result<f64, String> {
    check_axis("index_1", index)?;
    if values.len() != index.len() {
        return Err(format!("{} values for {} index entries", values.len(), index.len()));
    }
    all_finite(values)?;
    let (i, dx) = interval("index_1", index, x)?;
    Ok(values[i] + dx * (values[i + 1] - values[i]))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(found: f64, expected: f64) -> bool {
        (found - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    #[test]
    fn sample_sigma_divides_by_n_less_one() {
        // mean 5; squared deviations 9 1 1 1 0 0 4 16 sum to 32; 32 / 7
        let values = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0];
        let expected = (32.0f64 / 7.0).sqrt();
        assert!(close(sample_sigma(&values).unwrap(), expected));

        let reversed: Vec<f64> = values.iter().rev().copied().collect();
        assert!(close(sample_sigma(&reversed).unwrap(), expected));
        assert!(close(mean(&reversed).unwrap(), 5.0));
    }

    #[test]
    fn sample_sigma_refuses_short_or_bad_input() {
        assert!(sample_sigma(&[]).is_err());
        assert!(sample_sigma(&[1.0]).is_err());
        assert!(sample_sigma(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(sample_sigma(&[1.0, f64::INFINITY]).is_err());
        assert!(mean(&[]).is_err());
        assert!(mean(&[f64::NAN]).is_err());
    }

    // v(x, y) at x in 1 2 4 and y in 10 20 40; no plane holds it, since
    // 1 + 7 differs from 2 + 3
    fn grid() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        (vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 40.0], vec![vec![1.0, 2.0, 4.0], vec![3.0, 7.0, 11.0], vec![5.0, 12.0, 30.0]])
    }

    #[test]
    fn bilinear_inside_the_grid() {
        let (index_1, index_2, values) = grid();

        // first intervals, dx 0.25 and dy 0.75:
        // 1 + 0.25 (3 - 1) = 1.5, 2 + 0.25 (7 - 2) = 3.25, 1.5 + 0.75 (3.25 - 1.5) = 2.8125
        assert!(close(bilinear(&index_1, &index_2, &values, 1.25, 17.5).unwrap(), 2.8125));

        // last intervals, dx 0.25 and dy 0.75:
        // 7 + 0.25 (12 - 7) = 8.25, 11 + 0.25 (30 - 11) = 15.75, 8.25 + 0.75 (15.75 - 8.25) = 13.875
        assert!(close(bilinear(&index_1, &index_2, &values, 2.5, 35.0).unwrap(), 13.875));

        // nodes, the far corner included
        assert_eq!(bilinear(&index_1, &index_2, &values, 2.0, 20.0).unwrap(), 7.0);
        assert_eq!(bilinear(&index_1, &index_2, &values, 1.0, 10.0).unwrap(), 1.0);
        assert_eq!(bilinear(&index_1, &index_2, &values, 4.0, 40.0).unwrap(), 30.0);
        assert_eq!(bilinear(&index_1, &index_2, &values, 4.0, 20.0).unwrap(), 12.0);
    }

    #[test]
    fn linear_inside_and_past_the_ends() {
        let (index, values) = (vec![1.0, 2.0, 4.0], vec![3.0, 7.0, 11.0]);
        // first interval at 0.25: 3 + 0.25 (7 - 3) = 4; last at 0.75: 7 + 0.75 (11 - 7) = 10
        assert!(close(linear(&index, &values, 1.25).unwrap(), 4.0));
        assert!(close(linear(&index, &values, 3.5).unwrap(), 10.0));
        assert_eq!(linear(&index, &values, 4.0).unwrap(), 11.0);
        for x in [1.0 - 1e-9, 4.0 + 1e-9, f64::NAN] {
            assert!(linear(&index, &values, x).is_err());
        }
        assert!(linear(&index, &values[..2], 1.5).is_err());
        assert!(linear(&index, &[3.0, f64::NAN, 11.0], 1.5).is_err());
    }

    #[test]
    fn bilinear_refuses_points_past_each_end() {
        let (index_1, index_2, values) = grid();
        for (x, y) in [(1.0 - 1e-9, 15.0), (4.0 + 1e-9, 15.0), (1.5, 10.0 - 1e-9), (1.5, 40.0 + 1e-9), (f64::NAN, 15.0)] {
            assert!(bilinear(&index_1, &index_2, &values, x, y).is_err(), "({}, {}) was taken", x, y);
        }
    }

    #[test]
    fn bilinear_refuses_a_garbled_table() {
        let (index_1, index_2, values) = grid();

        let mut ragged = values.clone();
        ragged[1].pop();
        assert!(bilinear(&index_1, &index_2, &ragged, 1.5, 15.0).is_err());
        assert!(bilinear(&index_1, &index_2, &values[..2], 1.5, 15.0).is_err());

        assert!(bilinear(&[1.0, 4.0, 2.0], &index_2, &values, 1.5, 15.0).is_err());
        assert!(bilinear(&index_1, &[10.0, 10.0, 40.0], &values, 1.5, 15.0).is_err());
        assert!(bilinear(&[1.0], &[10.0], &[vec![1.0]], 1.0, 10.0).is_err());

        let mut unfinished = values.clone();
        unfinished[2][2] = f64::NAN;
        assert!(bilinear(&index_1, &index_2, &unfinished, 1.5, 15.0).is_err());
    }
}
