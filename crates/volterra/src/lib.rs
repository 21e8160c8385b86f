pub mod figures;
pub mod kernels;
pub mod network;
pub mod paper;
pub mod solve;
pub mod taylor;
pub mod vga;

pub use num_complex::Complex64;

/// The Laplace variable s = j 2 pi f of a frequency in hertz.
pub fn laplace(hertz: f64) -> Complex64 {
    Complex64::new(0.0, 2.0 * std::f64::consts::PI * hertz)
}

/// The frequency in hertz of a Laplace variable on the imaginary axis.
pub fn hertz(s: Complex64) -> f64 {
    s.im / (2.0 * std::f64::consts::PI)
}
