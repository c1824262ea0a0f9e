use std::collections::HashMap;
use std::ffi::{CStr, CString, c_char, c_int, c_void};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Arc, Mutex};
use std::time::Duration;

use anyhow::{Context, Result, anyhow, bail};
use libloading::{Library, Symbol};

#[repr(C)]
struct VecValue {
    name: *const c_char,
    creal: f64,
    cimag: f64,
    is_scale: bool,
    is_complex: bool,
}

#[repr(C)]
struct VecValuesAll {
    count: c_int,
    index: c_int,
    values: *const *const VecValue,
}

#[repr(C)]
struct VecInfo {
    number: c_int,
    name: *const c_char,
    is_real: bool,
    pdvec: *const c_void,
    pdvecscale: *const c_void,
}

#[repr(C)]
struct VecInfoAll {
    name: *const c_char,
    title: *const c_char,
    date: *const c_char,
    kind: *const c_char,
    count: c_int,
    vecs: *const *const VecInfo,
}

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const VecInfoAll, c_int, *mut c_void) -> c_int;
type BgRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;
type Init = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgRunning>,
    *mut c_void,
) -> c_int;
type Command = unsafe extern "C" fn(*const c_char) -> c_int;
type Circ = unsafe extern "C" fn(*const *const c_char) -> c_int;

/// What the callbacks share with the session. ngspice calls them on its own thread during a
/// background run, so everything sits behind a mutex or an atomic.
#[derive(Default)]
pub struct Shared {
    pub log: Mutex<Vec<String>>,
    pub errors: Mutex<Vec<String>>,
    pub names: Mutex<Vec<String>>,
    pub rows: Mutex<Vec<Vec<(f64, f64)>>>,
    pub dead: AtomicBool,
    pub on_status: Mutex<Option<Box<dyn Fn(&str, f64) + Send>>>,
    /// Judges each new row of a watched run; true once the run's outcome is decided.
    pub watch: Mutex<Option<Watch>>,
    pub decided: AtomicBool,
    pub finished: AtomicBool,
}

/// Reads the vector names and one new row of a watched run.
pub type Watch = Box<dyn FnMut(&[String], &[(f64, f64)]) -> bool + Send>;

/// ngspice marks its own errors on stderr; these are the phrases that void a point.
pub fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    let text = lower.strip_prefix("stderr ").unwrap_or(&lower);
    if !lower.starts_with("stderr") && !text.contains("error") {
        return false;
    }
    ["error", "could not find", "interrupted", "aborted", "fatal", "singular matrix", "timestep too small", "unknown"]
        .iter()
        .any(|phrase| text.contains(phrase))
}

extern "C" fn on_char(text: *const c_char, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    if is_error_line(&line) {
        shared.errors.lock().unwrap().push(line.clone());
    }
    shared.log.lock().unwrap().push(line);
    0
}

extern "C" fn on_stat(text: *const c_char, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    let percent = line.rsplit(':').next().and_then(|p| p.trim().trim_end_matches('%').parse().ok()).unwrap_or(0.0);
    if let Some(sink) = shared.on_status.lock().unwrap().as_ref() {
        sink(&line, percent);
    }
    0
}

extern "C" fn on_exit(status: c_int, _immediate: bool, _quit: bool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    shared.dead.store(true, Ordering::SeqCst);
    shared.errors.lock().unwrap().push(format!("ngspice asked to exit with status {status}"));
    0
}

extern "C" fn on_data(all: *const VecValuesAll, count: c_int, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    let all = unsafe { &*all };
    let count = count.min(all.count).max(0) as usize;
    let mut row = Vec::with_capacity(count);
    for index in 0..count {
        let value = unsafe { &**all.values.add(index) };
        row.push((value.creal, if value.is_complex { value.cimag } else { 0.0 }));
    }
    // only a flag here: a halt sent from this thread would wait for itself
    if let Some(watch) = shared.watch.lock().unwrap().as_mut()
        && watch(&shared.names.lock().unwrap(), &row)
    {
        shared.decided.store(true, Ordering::SeqCst);
    }
    shared.rows.lock().unwrap().push(row);
    0
}

extern "C" fn on_init_data(info: *const VecInfoAll, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    let info = unsafe { &*info };
    let mut names = Vec::with_capacity(info.count as usize);
    for index in 0..info.count.max(0) as usize {
        let vec = unsafe { &**info.vecs.add(index) };
        names.push(unsafe { CStr::from_ptr(vec.name) }.to_string_lossy().to_ascii_lowercase());
    }
    *shared.names.lock().unwrap() = names;
    shared.rows.lock().unwrap().clear();
    0
}

extern "C" fn on_bg(not_running: bool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    if not_running {
        shared.finished.store(true, Ordering::SeqCst);
    }
    0
}

/// The vectors of one analysis, by lower-case name.
#[derive(Debug, Default, Clone)]
pub struct Table {
    pub names: Vec<String>,
    pub rows: Vec<Vec<(f64, f64)>>,
}

impl Table {
    pub fn column(&self, name: &str) -> Result<Vec<f64>> {
        Ok(self.complex(name)?.into_iter().map(|v| v.0).collect())
    }

    pub fn complex(&self, name: &str) -> Result<Vec<(f64, f64)>> {
        let wanted = name.to_ascii_lowercase();
        let node = wanted.strip_prefix("v(").and_then(|n| n.strip_suffix(')'));
        let index = self
            .names
            .iter()
            .position(|n| {
                *n == wanted
                    || Some(n.as_str()) == node
                    || n.strip_suffix("#branch").map(|b| format!("i({b})")) == Some(wanted.clone())
            })
            .ok_or_else(|| anyhow!("no vector {name} among the {} of the plot", self.names.len()))?;
        self.rows
            .iter()
            .map(|row| row.get(index).copied().ok_or_else(|| anyhow!("vector {name} is short")))
            .collect()
    }
}

/// One libngspice instance. A process holds at most one, because the library keeps global state.
pub struct Session {
    _library: Library,
    command: Command,
    circ: Circ,
    pub shared: Arc<Shared>,
}

static TAKEN: AtomicBool = AtomicBool::new(false);

impl Session {
    pub fn open() -> Result<Session> {
        if TAKEN.swap(true, Ordering::SeqCst) {
            bail!("this process already holds an ngspice session");
        }
        let name = std::env::var("IFCARD_LIBNGSPICE").unwrap_or_else(|_| "libngspice.so.0".into());
        let library = unsafe { Library::new(&name) }.with_context(|| format!("cannot load {name}"))?;
        let shared = Arc::new(Shared::default());
        let (init, command, circ) = unsafe {
            let init: Symbol<Init> = library.get(b"ngSpice_Init")?;
            let command: Symbol<Command> = library.get(b"ngSpice_Command")?;
            let circ: Symbol<Circ> = library.get(b"ngSpice_Circ")?;
            (*init, *command, *circ)
        };
        let user = Arc::as_ptr(&shared) as *mut c_void;
        let status =
            unsafe { init(Some(on_char), Some(on_stat), Some(on_exit), Some(on_data), Some(on_init_data), Some(on_bg), user) };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        let session = Session { _library: library, command, circ, shared };
        session.command("set noaskquit")?;
        session.command("set nomoremode")?;
        // ngspice sizes its OpenMP team from this variable, not from OMP_NUM_THREADS
        session.command("set num_threads=1")?;
        Ok(session)
    }

    fn check(&self, what: &str) -> Result<()> {
        if self.shared.dead.load(Ordering::SeqCst) {
            bail!("ngspice died during '{what}'");
        }
        let errors = std::mem::take(&mut *self.shared.errors.lock().unwrap());
        if !errors.is_empty() {
            bail!("ngspice reported during '{what}': {}", errors.join(" | "));
        }
        Ok(())
    }

    fn call(&self, line: &str) -> Result<c_int> {
        let text = CString::new(line)?;
        Ok(unsafe { (self.command)(text.as_ptr()) })
    }

    pub fn command(&self, line: &str) -> Result<()> {
        let status = self.call(line)?;
        self.check(line)?;
        if status != 0 {
            bail!("ngspice returned {status} for '{line}'");
        }
        Ok(())
    }

    /// Loads a deck given as text; the previous circuit is removed first.
    pub fn load(&self, deck: &str) -> Result<()> {
        let _ = self.command("remcirc");
        self.shared.errors.lock().unwrap().clear();
        let lines: Vec<CString> = deck.lines().map(|l| CString::new(l.replace('\t', " "))).collect::<Result<_, _>>()?;
        let mut pointers: Vec<*const c_char> = lines.iter().map(|l| l.as_ptr()).collect();
        pointers.push(std::ptr::null());
        let status = unsafe { (self.circ)(pointers.as_ptr()) };
        let title = deck.lines().next().unwrap_or("").to_string();
        self.check(&format!("load {title}"))?;
        if status != 0 {
            bail!("ngspice could not load deck '{title}' (status {status})");
        }
        Ok(())
    }

    /// Runs one analysis in the foreground and returns the points that SendData delivered.
    pub fn analyse(&self, line: &str) -> Result<Table> {
        self.shared.rows.lock().unwrap().clear();
        self.command(line)?;
        self.take_table(line)
    }

    /// The rows that SendData delivered for the last analysis; its plot is destroyed.
    fn take_table(&self, line: &str) -> Result<Table> {
        let table = Table {
            names: self.shared.names.lock().unwrap().clone(),
            rows: std::mem::take(&mut *self.shared.rows.lock().unwrap()),
        };
        // a kept plot costs memory for the rest of the session
        self.command("destroy")?;
        if table.rows.is_empty() {
            bail!("'{line}' gave no points");
        }
        Ok(table)
    }

    /// Runs one analysis in ngspice's background thread while `watch` reads every new row, and
    /// halts it from this thread once `watch` has decided. Gives the rows up to the halt, and
    /// whether the run was halted. An analysis that nothing decides runs to its stop time.
    pub fn analyse_watched(&self, line: &str, watch: Watch) -> Result<(Table, bool)> {
        self.shared.rows.lock().unwrap().clear();
        self.shared.decided.store(false, Ordering::SeqCst);
        self.shared.finished.store(false, Ordering::SeqCst);
        *self.shared.watch.lock().unwrap() = Some(watch);
        let outcome = self.background(line);
        *self.shared.watch.lock().unwrap() = None;
        let halted = outcome?;
        Ok((self.take_table(line)?, halted))
    }

    fn background(&self, line: &str) -> Result<bool> {
        self.command(&format!("bg_{line}"))?;
        let mut halted = false;
        while !self.shared.finished.load(Ordering::SeqCst) {
            if !halted && self.shared.decided.load(Ordering::SeqCst) {
                self.send("bg_halt")?;
                halted = true;
                continue;
            }
            std::thread::sleep(Duration::from_micros(200));
        }
        if halted {
            // ngspice reports the halt that we asked for as an interrupted analysis
            let analysis = line.split_whitespace().next().unwrap_or_default().to_ascii_lowercase();
            let notice = format!("stderr {analysis} simulation interrupted");
            self.shared.errors.lock().unwrap().retain(|e| e.trim().to_ascii_lowercase() != notice);
        }
        self.check(line)?;
        Ok(halted)
    }

    /// A command whose printed errors are judged later by the caller.
    fn send(&self, line: &str) -> Result<()> {
        let status = self.call(line)?;
        if status != 0 {
            bail!("ngspice returned {status} for '{line}'");
        }
        Ok(())
    }

    /// The lines that one command prints, kept in the log as well.
    pub fn output(&self, line: &str) -> Result<Vec<String>> {
        let start = self.shared.log.lock().unwrap().len();
        self.command(line)?;
        let log = self.shared.log.lock().unwrap();
        Ok(log.get(start..).unwrap_or_default().to_vec())
    }

    /// The model that ngspice runs an instance on, as far as `showmod` prints its name (it cuts
    /// names at 20 characters, instance prefix included), with the model's W and L range in m.
    pub fn model_of(&self, device: &str) -> Result<(String, [f64; 4])> {
        let lines = self.output(&format!("showmod {device} : lmin lmax wmin wmax"))?;
        model_in_show(&lines).with_context(|| format!("'showmod {device}' named no model and range"))
    }

    pub fn log_lines(&self) -> Vec<String> {
        std::mem::take(&mut *self.shared.log.lock().unwrap())
    }

}

pub type Values = HashMap<String, Vec<f64>>;

/// Reads `model x1:nshort_model.40` and the `lmin`, `lmax`, `wmin` and `wmax` lines out of what
/// `showmod` printed; the part ahead of the colon is the subcircuit instance.
pub fn model_in_show(lines: &[String]) -> Option<(String, [f64; 4])> {
    let mut name = None;
    let mut range = [f64::NAN; 4];
    for line in lines {
        let text = line.strip_prefix("stdout").unwrap_or(line);
        let words: Vec<&str> = text.split_whitespace().collect();
        match words.as_slice() {
            ["model", value] if name.is_none() && !value.starts_with('?') => {
                name = Some(value.rsplit(':').next().unwrap_or(value).to_ascii_lowercase());
            }
            [key, value] => {
                if let Some(slot) = ["lmin", "lmax", "wmin", "wmax"].iter().position(|k| k == key) {
                    range[slot] = value.parse().ok()?;
                }
            }
            _ => {}
        }
    }
    let name = name.filter(|n| !n.is_empty())?;
    if range.iter().any(|v| !v.is_finite()) {
        return None;
    }
    Some((name, range))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_void_a_point_and_others_do_not() {
        assert!(is_error_line("stderr Error on line 4 or its substitute:"));
        assert!(is_error_line("stderr could not find a valid modelname"));
        assert!(is_error_line("stderr Fatal: Vsat at current temperature = -4e4 is not positive."));
        assert!(is_error_line("stderr dc simulation(s) aborted"));
        assert!(is_error_line("stdout Error: no such vector"));
        assert!(!is_error_line("stdout No. of Data Rows : 73"));
        assert!(!is_error_line("stderr Given pbsws is less than 0.1. Pbsws is set to 0.1."));
        assert!(!is_error_line("stdout Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"));
    }

    #[test]
    fn the_bin_is_read_from_what_showmod_prints() {
        let lines: Vec<String> = [
            "stdout  BSIM4v5 models (Berkeley Short Channel IGFET Model-4)",
            "stdout       model x1:sky130_fd_pr__spec",
            "stdout ",
            "stdout        lmin               1.5e-07",
            "stdout        lmax               1.8e-07",
            "stdout        wmin               3.9e-07",
            "stdout        wmax               4.2e-07",
        ]
        .iter()
        .map(|s| s.to_string())
        .collect();
        let (name, range) = model_in_show(&lines).unwrap();
        assert_eq!(name, "sky130_fd_pr__spec");
        assert_eq!(range, [1.5e-7, 1.8e-7, 3.9e-7, 4.2e-7]);
        // a missing range line or a garbled value names nothing
        assert_eq!(model_in_show(&lines[..6]), None);
        let mut garbled = lines.clone();
        garbled[4] = "stdout        lmax               1.8e-0x".into();
        assert_eq!(model_in_show(&garbled), None);
        assert_eq!(model_in_show(&[]), None);
    }
}
