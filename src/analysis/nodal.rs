// ---------------------------------------------------------------------------
// nodal.rs : complex admittance matrix and its solve
// ---------------------------------------------------------------------------

use anyhow::{bail, Result};
use num_complex::Complex64;

/// Adds an admittance between two nodes; None is ground.
pub fn stamp(y: &mut [Vec<Complex64>], a: Option<usize>, b: Option<usize>, admittance: Complex64) {
    if let Some(a) = a {
        y[a][a] += admittance;
    }
    if let Some(b) = b {
        y[b][b] += admittance;
    }
    if let (Some(a), Some(b)) = (a, b) {
        y[a][b] -= admittance;
        y[b][a] -= admittance;
    }
}

/// Gaussian elimination with partial pivoting
pub fn solve(mut a: Vec<Vec<Complex64>>, mut b: Vec<Complex64>) -> Result<Vec<Complex64>> {
    let n = b.len();
    for column in 0..n {
        let pivot = (column..n)
            .max_by(|&i, &j| a[i][column].norm().total_cmp(&a[j][column].norm()))
            .unwrap_or(column);
        let size = a[pivot][column].norm();
        if size == 0.0 || !size.is_finite() {
            bail!("singular admittance matrix at column {column}");
        }
        a.swap(column, pivot);
        b.swap(column, pivot);
        let (lead, lead_b) = (a[column].clone(), b[column]);
        for row in column + 1..n {
            let factor = a[row][column] / lead[column];
            for (entry, source) in a[row][column..].iter_mut().zip(&lead[column..]) {
                *entry -= factor * source;
            }
            b[row] -= factor * lead_b;
        }
    }
    let mut x = vec![Complex64::new(0.0, 0.0); n];
    for row in (0..n).rev() {
        let mut sum = b[row];
        for k in row + 1..n {
            sum -= a[row][k] * x[k];
        }
        x[row] = sum / a[row][row];
    }
    Ok(x)
}
