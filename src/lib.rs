//! thimble library: every job of the `thimble` binary, so tests and benches
//! call the same code. Model: [`library`], [`geom`]; readers: [`gdsflat`],
//! [`gdsread`], [`lefread`], [`spice`], [`views::libparse`]; checks: [`rules`],
//! [`check`], [`access`], [`kitqa`]; simulation: [`sim`]; written views: [`views`].
// Modules written for the binary name the crate `thimble::`; keep that path valid here.
extern crate self as thimble;
pub mod access;
pub mod celltoml;
pub mod check;
pub mod gdsflat;
pub mod gdsread;
pub mod geom;
pub mod kit;
pub mod kitqa;
pub mod lefread;
pub mod library;
pub mod libcheck;
pub mod limits;
pub mod nets;
pub mod outputs;
pub mod rules;
pub mod sim;
pub mod spice;
pub mod synth;
pub mod template;
pub mod verify;
pub mod views;

thread_local!(static QUIET: std::cell::Cell<bool> = const { std::cell::Cell::new(false) });

/// Run `f`, turning a panic inside a parser into an error message without
/// printing the panic (bad input must give one clean line, never a backtrace).
/// The hook is installed once and stays silent only on the thread inside `f`.
pub fn quiet_catch<T>(f: impl FnOnce() -> T) -> Result<T, String> {
    static ONCE: std::sync::Once = std::sync::Once::new();
    ONCE.call_once(|| {
        let prev = std::panic::take_hook();
        std::panic::set_hook(Box::new(move |info| {
            if !QUIET.with(|q| q.get()) { prev(info) }
        }));
    });
    QUIET.with(|q| q.set(true));
    let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(f));
    QUIET.with(|q| q.set(false));
    r.map_err(|e| {
        e.downcast_ref::<String>().cloned()
            .or_else(|| e.downcast_ref::<&str>().map(|s| s.to_string()))
            .unwrap_or_else(|| "panic".into())
    })
}
