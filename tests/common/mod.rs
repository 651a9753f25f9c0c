//! What the integration tests share: the real spec with a fixed sizing over it.

use ditsize::spec::{self, Spec};
use std::path::Path;

/// The real spec with the fixed test sizing tests/cases/iref100n_sizing.toml
/// over it (the solver's devices and the triode length, in its output form).
pub fn real_spec() -> Spec {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut s = spec::load(&root.join("specs/iref100n.toml")).expect("the real spec parses");
    let p = root.join("tests/cases/iref100n_sizing.toml");
    let text = std::fs::read_to_string(&p).expect("the test sizing");
    spec::apply_sizing(&mut s, "tests/cases/iref100n_sizing.toml", &text).expect("the test sizing applies");
    ditsize::circuit::check(&s).expect("a complete drawing");
    s
}
