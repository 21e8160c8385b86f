use num_complex::Complex64;

/// A square complex matrix, row by row.
#[derive(Debug, Clone, PartialEq)]
pub struct Matrix {
    size: usize,
    entries: Vec<Complex64>,
}

impl Matrix {
    pub fn zeros(size: usize) -> Self {
        Self { size, entries: vec![Complex64::new(0.0, 0.0); size * size] }
    }

    pub fn size(&self) -> usize {
        self.size
    }

    pub fn get(&self, row: usize, column: usize) -> Complex64 {
        self.entries[row * self.size + column]
    }

    pub fn add(&mut self, row: usize, column: usize, value: Complex64) {
        self.entries[row * self.size + column] += value;
    }

    /// The determinant by elimination with partial pivoting.
    pub fn determinant(&self) -> Complex64 {
        let n = self.size;
        let mut a = self.entries.clone();
        let mut product = Complex64::new(1.0, 0.0);
        for column in 0..n {
            // The squared magnitude orders the pivots as the magnitude does, without a square root.
            let pivot = (column..n)
                .max_by(|&x, &y| a[x * n + column].norm_sqr().total_cmp(&a[y * n + column].norm_sqr()))
                .unwrap();
            if a[pivot * n + column] == Complex64::new(0.0, 0.0) {
                return Complex64::new(0.0, 0.0);
            }
            if pivot != column {
                for k in 0..n {
                    a.swap(pivot * n + k, column * n + k);
                }
                product = -product;
            }
            let diagonal = a[column * n + column];
            product *= diagonal;
            for row in column + 1..n {
                let factor = a[row * n + column] / diagonal;
                for k in column..n {
                    let above = a[column * n + k];
                    a[row * n + k] -= factor * above;
                }
            }
        }
        product
    }

    fn with_column(&self, column: usize, values: &[Complex64]) -> Matrix {
        let mut copy = self.clone();
        for (row, value) in values.iter().enumerate() {
            copy.entries[row * self.size + column] = *value;
        }
        copy
    }
}

/// The solution of `matrix` x = `right` by Cramer's rule, or None where the determinant is zero or not
/// finite.
pub fn cramer(matrix: &Matrix, right: &[Complex64]) -> Option<Vec<Complex64>> {
    assert_eq!(right.len(), matrix.size(), "the right-hand side has one entry a node");
    let determinant = matrix.determinant();
    if determinant.norm() == 0.0 || !determinant.is_finite() {
        return None;
    }
    let solution: Vec<Complex64> =
        (0..matrix.size()).map(|column| matrix.with_column(column, right).determinant() / determinant).collect();
    solution.iter().all(|value| value.is_finite()).then_some(solution)
}
