use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// Name of a case, its edit, and what the refusal must say.
#[allow(dead_code)]
pub type Edit = (&'static str, fn(String) -> String, &'static str);

// CASE FILES
#[allow(dead_code)]
pub fn case(cases: &str, name: &str) -> String {
    fs::read_to_string(Path::new(cases).join(name)).unwrap()
}

/// A case file after an edit, written under its own name to a scratch folder of its own.
#[allow(dead_code)]
pub fn edited(file: &str, cases: &str, test: &str, name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let folder = super::scratch(file, &format!("{test}-{}", name.replace('/', "-")));
    let path = folder.join(Path::new(name).file_name().unwrap());
    fs::write(&path, edit(case(cases, name))).unwrap();
    path
}

#[allow(dead_code)]
pub fn edit_file(path: &Path, edit: impl Fn(String) -> String) {
    let text = fs::read_to_string(path).unwrap();
    fs::write(path, edit(text)).unwrap();
}

#[allow(dead_code)]
pub fn touch(path: &Path) {
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(path, "").unwrap();
}

// LOG FIGURES
/// The number after "name = " in a canned log.
#[allow(dead_code)]
pub fn figure(log: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    log.lines()
        .find_map(|line| line.strip_prefix(&prefix))
        .unwrap_or_else(|| panic!("no {name} in the canned log"))
        .parse()
        .unwrap()
}

#[allow(dead_code)]
pub fn replace_figure(log: &str, name: &str, value: &str) -> String {
    let prefix = format!("{name} = ");
    log.lines()
        .map(|line| {
            if line.starts_with(&prefix) {
                format!("{prefix}{value}\n")
            } else {
                format!("{line}\n")
            }
        })
        .collect()
}

/// The number after "name = " that first follows the table header `section` in a sizing.
#[allow(dead_code)]
pub fn sizing_value(text: &str, section: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    text.split(section)
        .nth(1)
        .unwrap()
        .lines()
        .find_map(|line| line.strip_prefix(&prefix))
        .unwrap()
        .parse()
        .unwrap()
}

// SUMMARY ROWS
/// The rows of a summary that begin with `point`, the figures first and the limits second.
#[allow(dead_code)]
fn point_rows<'a>(text: &'a str, point: &str) -> impl Iterator<Item = &'a str> {
    let start = format!("| {point} | ");
    text.lines().filter(move |line| line.starts_with(&start))
}

#[allow(dead_code)]
pub fn row(text: &str, point: &str) -> String {
    point_rows(text, point)
        .next()
        .unwrap_or_else(|| panic!("no row of {point} in\n{text}"))
        .to_string()
}

#[allow(dead_code)]
pub fn limits_row(text: &str, point: &str) -> String {
    point_rows(text, point)
        .nth(1)
        .unwrap_or_else(|| panic!("no limits row of {point} in\n{text}"))
        .to_string()
}

// AWK SCRIPTS
/// An awk script on `files`, with every `name=value` of `variables` set.
#[allow(dead_code)]
pub fn awk(script: &str, variables: &[&str], files: &[&Path]) -> Output {
    let mut command = Command::new("awk");
    command.args(["-f", script]);
    for variable in variables {
        command.args(["-v", variable]);
    }
    command.args(files).output().expect("awk must be on the path")
}

/// A runner's figure script, read ahead of the figure parser that the runners share.
#[allow(dead_code)]
pub fn figures_awk(script: &str, variables: &[&str], log: &Path) -> Output {
    let mut command = Command::new("awk");
    command.args(["-f", script, "-f", "benches/crossing/figures.awk"]);
    for variable in variables {
        command.args(["-v", variable]);
    }
    command.arg(log).output().expect("awk must be on the path")
}

// SCRIPT TREE
/// The bench scripts that every crossing runner calls.
const RUNNER_SCRIPTS: [&str; 6] = [
    "benches/crossing/figures.awk",
    "benches/crossing/bias.awk",
    "benches/crossing/ports.awk",
    "benches/crossing/checks.sh",
    "benches/crossing/body.awk",
    "char/ngspice_run.sh",
];

/// A copy of the repository's layout under `root`. The runner scripts and `scripts` keep
/// their paths, each case goes from its first path to its second, and the stand-in
/// ngspice, which `cases` must place at bin/ngspice, is made executable.
#[allow(dead_code)]
pub fn copy_tree(root: &Path, scripts: &[&str], cases: &[(&str, &str)]) {
    let in_place = RUNNER_SCRIPTS.iter().chain(scripts).map(|script| (*script, *script));
    for (from, to) in in_place.chain(cases.iter().copied()) {
        let target = root.join(to);
        fs::create_dir_all(target.parent().unwrap()).unwrap();
        fs::copy(from, &target).unwrap();
    }
    fs::set_permissions(root.join("bin/ngspice"), fs::Permissions::from_mode(0o755)).unwrap();
}

/// A stand-in kit under root/pdk whose sky130.lib.spice holds `section` of every process.
/// Every file a section includes is placed empty, and so are the res/cap files of every
/// passive corner, because the runners name those themselves.
#[allow(dead_code)]
pub fn kit(root: &Path, section: impl Fn(&str) -> String) {
    let combined = root.join("pdk/sky130A/libs.tech/combined");
    let library: String = ["tt", "ss", "ff", "sf", "fs"].into_iter().map(section).collect();
    for file in library.lines().filter_map(|line| line.strip_prefix(".include ")) {
        touch(&combined.join(file));
    }
    for corner in ["nom", "low", "high"] {
        touch(&combined.join(format!("continuous/parameters_res_{corner}.spice")));
        touch(&combined.join(format!("continuous/parameters_cap_{corner}.spice")));
    }
    for corner in ["typical", "low", "high"] {
        touch(&combined.join(format!("rescap/res_{corner}__cap_{corner}.spice")));
        touch(&combined.join(format!("rescap/res_{corner}__cap_{corner}__lin.spice")));
    }
    fs::write(combined.join("sky130.lib.spice"), library).unwrap();
}

/// The tree's bin folder ahead of the inherited path, so the stand-in ngspice is found first.
#[allow(dead_code)]
pub fn stub_path(root: &Path) -> String {
    format!("{}:{}", root.join("bin").display(), std::env::var("PATH").unwrap())
}

// RUNS
/// A runner script, the netlist it is given, and the variable that points the
/// stand-in ngspice at its canned log or logs, with that file or folder.
#[allow(dead_code)]
pub struct Runner {
    pub script: &'static str,
    pub netlist: &'static str,
    pub logs: (&'static str, &'static str),
}

#[allow(dead_code)]
impl Runner {
    /// The script on the tree's netlist, writing to out, with no argument or variable set.
    pub fn command(&self, root: &Path) -> Command {
        let mut command = Command::new("bash");
        command
            .arg(root.join(self.script))
            .arg(root.join(self.netlist))
            .arg(root.join("out"));
        command
    }

    /// A run on the tree's kit with the stand-in ngspice.
    pub fn run(&self, root: &Path, arguments: &[&str]) -> Output {
        self.command(root)
            .args(arguments)
            .env("PDK_ROOT", root.join("pdk"))
            .env("PATH", stub_path(root))
            .env(self.logs.0, root.join(self.logs.1))
            .output()
            .expect("bash must be on the path")
    }

    /// The script stops when the kit's combined library or ngspice is missing, each in a tree of its own.
    pub fn refuses_a_missing_library_or_ngspice(&self, tree: impl Fn(&str) -> PathBuf, arguments: &[&str]) {
        let root = tree("no-library");
        fs::remove_file(root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice")).unwrap();
        super::refused(&self.run(&root, arguments), "sky130.lib.spice not found");

        let root = tree("no-ngspice");
        fs::remove_file(root.join("bin/ngspice")).unwrap();
        let output = self
            .command(&root)
            .args(arguments)
            .env("PDK_ROOT", root.join("pdk"))
            .env("PATH", "/usr/bin:/bin")
            .output()
            .unwrap();
        super::refused(&output, "ngspice not found");
    }
}
