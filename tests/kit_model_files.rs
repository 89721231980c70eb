// ---------------------------------------------------------------------------
// kit_model_files.rs : model file reader on a made-up kit tree
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use letloop::analysis::kit::{self, MODELS, R3_CMC_SOURCE};
use letloop::analysis::passives::PassiveTable;

// Made-up model files in the kit's layout. Their numbers are chosen for
// easy hand checks and belong to no process.
fn corner_res() -> String {
    let mut text = String::from("* made-up resistor corners\n");
    for (section, rppd, rsil, rhigh) in
        [("res_typ", "300.0", "10", "1000"), ("res_wcs", "330", "11", "1100"), ("res_bcs", "270", "9", "900")]
    {
        text += &format!(
            ".LIB {section}\n  .param rsh_rppd  = {rppd}\n  .param rsh_rsil  = {rsil}\n  .param rsh_rhigh = {rhigh}\n\n.include resistors_mod.lib\n.ENDL {section}\n\n"
        );
    }
    text
}

fn resistor(kind: &str, offset: &str, xw: &str, rzspec: &str, tc1: &str) -> String {
    format!(
        "\
.subckt {kind} 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 trise=0 m=1
+weff=w+{offset}
+leff=(b+1)*l
+rzspec={rzspec}
+rz=rzspec/w
NR1 1 bn 2 dt rmod_{kind} L=leff W=weff m=m
+c1=1 c2=1
+trise=trise
+sw_mman=0 ; mismatch off
.model rmod_{kind} r3_cmc
+rsh=rsh_{kind}
+xw={xw}
+rc=rz
+tc1={tc1}
+tc2=0.5e-6
+tc1rc=-1000e-6
.ends {kind}

"
    )
}

fn resistors() -> String {
    String::from("* made-up resistor models\n")
        + &resistor("rsil", "0.02e-6", "0.02", "5e-6", "3000e-6")
        + &resistor("rhigh", "-0.05e-6", "-0.05", "100e-6", "-2000e-6")
        + &resistor("rppd", "0.01e-6", "0.01", "40e-6", "200e-6")
}

fn corner_cap() -> String {
    let mut text = String::from("* made-up capacitor corners\n");
    for (section, area) in [("cap_typ", "2.0E-15"), ("cap_wcs", "1.2*2.0E-15"), ("cap_bcs", "0.8*2.0E-15")] {
        text +=
            &format!(".LIB {section}\n.param cap_carea = {area}\n\n.include capacitors_mod.lib\n.ENDL {section}\n\n");
    }
    text
}

fn capacitors() -> String {
    "\
* made-up capacitor model
.model cmim_core C (TC1=5E-6 TC2=1E-9 TNOM=25 CJ=cap_carea CJSW=50E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param sf=1E-6
.param ic=1E10
R1 PLUS 1 r=50m
.if (ic>1E9)
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1
.else
  C1 1 MINUS cmim_core l=l/sf w=w/sf ic=ic scale=1
.endif
.ends cap_cmim
"
    .to_string()
}

fn r3_cmc() -> String {
    let mut text = String::from("// made-up parameter declarations\n");
    for (macro_name, name, default) in [
        ("IPIcz", "c1", "0"),
        ("IPIcz", "c2", "0"),
        ("IPRnb", "trise", "0.0"),
        ("IPIsw", "sw_mman", "0"),
        ("MPRcc", "tnom", "25.0"),
        ("MPRcc", "tmin", "-50.0"),
        ("MPRcc", "tmax", "150.0"),
        ("MPRnb", "xl", "0.0"),
        ("MPRnb", "nwxw", "0.0"),
        ("MPRnb", "tc2rc", "0.0"),
    ] {
        text += &format!("`{macro_name}( {name:<10}, {default:<8}, \"\" , \"\")\n");
    }
    text
}

/// Kit tree of one test, new in the temporary folder, with each file
/// passed through its patch.
struct FakeKit {
    root: PathBuf,
}

impl FakeKit {
    fn new(name: &str, patch: impl Fn(&str, String) -> String) -> FakeKit {
        let root = std::env::temp_dir().join(format!("letloop-kit-files-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        let models = root.join(MODELS);
        std::fs::create_dir_all(&models).unwrap();
        for (file, text) in [
            ("cornerRES.lib", corner_res()),
            ("cornerCAP.lib", corner_cap()),
            ("resistors_mod.lib", resistors()),
            ("capacitors_mod.lib", capacitors()),
        ] {
            std::fs::write(models.join(file), patch(file, text)).unwrap();
        }
        let source = root.join(R3_CMC_SOURCE);
        std::fs::create_dir_all(source.parent().unwrap()).unwrap();
        std::fs::write(&source, patch("r3_cmc.va", r3_cmc())).unwrap();
        FakeKit { root }
    }

    fn error(&self) -> String {
        match kit::read(&self.root) {
            Ok(_) => String::new(),
            Err(e) => format!("{e:#}"),
        }
    }
}

impl Drop for FakeKit {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.root);
    }
}

fn unchanged(_: &str, text: String) -> String {
    text
}

fn patched(target: &'static str, from: &'static str, to: &'static str) -> impl Fn(&str, String) -> String {
    move |file, text| {
        if file != target {
            return text;
        }
        assert!(text.contains(from), "{file} has no {from}");
        text.replacen(from, to, 1)
    }
}

// ---------------------------------------------------------------------------
// Rows
// ---------------------------------------------------------------------------

// rppd: weff = w + 0.01 + 0.01 um, rc = 40e-6 ohm m / w, which is 40 ohm um
// per end; tnom, tmin, tmax and tc2rc come from the r3_cmc declarations.
// cap_cmim at cap_wcs: 1.2 * 2e-15 F per um2 and 50e-18 F per um of edge.
#[test]
fn rows_by_hand() {
    let fake = FakeKit::new("rows", unchanged);
    let (resistors, capacitors) = kit::read(&fake.root).unwrap();
    assert_eq!(resistors.len(), 9);
    assert_eq!(capacitors.len(), 3);

    let rppd = resistors.iter().find(|row| row.kind == "rppd" && row.section == "res_wcs").unwrap();
    assert_eq!(rppd.rsh_ohm, 330.0);
    assert!((rppd.dw_um - 0.02).abs() < 1e-12, "{}", rppd.dw_um);
    assert_eq!(rppd.dl_um, 0.0);
    assert!((rppd.rc_ohm_um - 40.0).abs() < 1e-9, "{}", rppd.rc_ohm_um);
    assert_eq!(rppd.ends, 2.0);
    assert_eq!((rppd.tc1, rppd.tc2, rppd.tc1rc, rppd.tc2rc), (200e-6, 0.5e-6, -1000e-6, 0.0));
    assert_eq!((rppd.tnom_c, rppd.tmin_c, rppd.tmax_c), (25.0, -50.0, 150.0));

    let rhigh = resistors.iter().find(|row| row.kind == "rhigh" && row.section == "res_bcs").unwrap();
    assert!((rhigh.dw_um + 0.1).abs() < 1e-12, "{}", rhigh.dw_um);
    assert!((rhigh.rc_ohm_um - 100.0).abs() < 1e-9);
    assert_eq!(rhigh.rsh_ohm, 900.0);

    let cap = capacitors.iter().find(|row| row.section == "cap_wcs").unwrap();
    assert!((cap.ca_f_um2 - 2.4e-15).abs() < 1e-27, "{}", cap.ca_f_um2);
    assert!((cap.cp_f_um - 50e-18).abs() < 1e-30, "{}", cap.cp_f_um);
    assert_eq!((cap.tc1, cap.tc2, cap.tnom_c), (5e-6, 1e-9, 25.0));

    // 10 x 10 um rppd at res_wcs and 25 C: 330 * 10 / 10.02 + 2 * 40 / 10
    let text = kit::passives_table(&fake.root).unwrap();
    let table = PassiveTable::parse(Path::new("fake.csv"), &text).unwrap();
    let r = table.resistor("rppd", "res_wcs").unwrap().resistance(10.0, 10.0, 25.0).unwrap();
    assert!((r - (330.0 * 10.0 / 10.02 + 8.0)).abs() < 1e-3, "{r}");
    assert!(text.contains("letloop characterize") && text.contains("Do not edit"));
}

#[test]
fn instance_override_of_temperature_coefficient() {
    let fake = FakeKit::new(
        "instance_tc",
        patched("capacitors_mod.lib", "w=w/sf scale=1\n.else", "w=w/sf scale=1 tc1=7e-6\n.else"),
    );
    let (_, capacitors) = kit::read(&fake.root).unwrap();
    assert_eq!(capacitors[0].tc1, 7e-6);
}

// ---------------------------------------------------------------------------
// Refusals
// ---------------------------------------------------------------------------

#[test]
fn missing_corner_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("missing_corner", patched("cornerRES.lib", "  .param rsh_rppd  = 300.0\n", ""));
    let e = fake.error();
    assert!(e.contains("cornerRES.lib") && e.contains("rsh_rppd") && e.contains("defined in none"), "{e}");
}

#[test]
fn garbled_corner_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("garbled_corner", patched("cornerRES.lib", "= 300.0", "= 3O0.0"));
    let e = fake.error();
    assert!(e.contains("cornerRES.lib") && e.contains("rsh_rppd") && e.contains("3o0.0"), "{e}");
}

#[test]
fn missing_model_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("missing_model", patched("resistors_mod.lib", "+tc1=3000e-6\n", ""));
    let e = fake.error();
    assert!(e.contains("resistors_mod.lib") && e.contains("rmod_rsil") && e.contains("tc1 is missing"), "{e}");
}

#[test]
fn garbled_model_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("garbled_model", patched("resistors_mod.lib", "+xw=0.01\n", "+xw=0.0l\n"));
    let e = fake.error();
    assert!(e.contains("resistors_mod.lib") && e.contains("parameter xw") && e.contains("0.0l"), "{e}");
}

#[test]
fn missing_subcircuit_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("missing_subckt", patched("resistors_mod.lib", "+rzspec=40e-6\n", ""));
    let e = fake.error();
    assert!(e.contains("resistors_mod.lib") && e.contains("rzspec") && e.contains("defined in none"), "{e}");
}

#[test]
fn missing_capacitor_corner_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("missing_cap", patched("cornerCAP.lib", ".param cap_carea = 1.2*2.0E-15\n", ""));
    let e = fake.error();
    assert!(e.contains("cornerCAP.lib") && e.contains("cap_carea") && e.contains("cap_wcs"), "{e}");
}

#[test]
fn missing_capacitor_model_parameter_names_file_and_parameter() {
    let fake = FakeKit::new("missing_cjsw", patched("capacitors_mod.lib", " CJSW=50E-18", ""));
    let e = fake.error();
    assert!(e.contains("capacitors_mod.lib") && e.contains("cjsw is missing"), "{e}");
}

#[test]
fn missing_section_and_include_are_refused() {
    let fake = FakeKit::new("no_section", patched("cornerRES.lib", ".LIB res_bcs", ".LIB res_nokit"));
    let e = fake.error();
    assert!(e.contains("cornerRES.lib") && e.contains("res_bcs"), "{e}");

    let fake =
        FakeKit::new("no_include", patched("cornerCAP.lib", ".include capacitors_mod.lib", ".include other.lib"));
    let e = fake.error();
    assert!(e.contains("cornerCAP.lib") && e.contains("does not include capacitors_mod.lib"), "{e}");
}

#[test]
fn unmodelled_parameters_are_refused() {
    let fake = FakeKit::new("nwxw", patched("resistors_mod.lib", "+xw=0.01\n", "+xw=0.01\n+nwxw=0.1\n"));
    let e = fake.error();
    assert!(e.contains("rmod_rppd") && e.contains("nwxw = 0.1") && e.contains("no column"), "{e}");

    let fake = FakeKit::new("narrow", patched("capacitors_mod.lib", "CJSW=50E-18", "CJSW=50E-18 NARROW=0.1"));
    let e = fake.error();
    assert!(e.contains("cmim_core") && e.contains("narrow") && e.contains("no column"), "{e}");

    let fake = FakeKit::new(
        "segments",
        patched("resistors_mod.lib", "trise=0 m=1\n+weff=w+0.01e-6", "trise=0 m=2\n+weff=w+0.01e-6"),
    );
    let e = fake.error();
    assert!(e.contains("subckt rppd") && e.contains("m = 2"), "{e}");
}

#[test]
fn default_that_is_not_a_number_is_refused() {
    let fake = FakeKit::new("default", patched("r3_cmc.va", "tnom      , 25.0", "tnom      , `SIMTNOM"));
    let e = fake.error();
    assert!(e.contains("r3_cmc.va") && e.contains("tnom") && e.contains("not a number"), "{e}");
}

#[test]
fn size_dependent_offset_is_refused() {
    let fake = FakeKit::new("offset", patched("resistors_mod.lib", "+weff=w+0.02e-6", "+weff=w*1.01"));
    let e = fake.error();
    assert!(e.contains("subckt rsil") && e.contains("dw changes with the drawn size"), "{e}");
}

#[test]
fn missing_file_is_named() {
    let fake = FakeKit::new("missing_file", unchanged);
    std::fs::remove_file(fake.root.join(MODELS).join("capacitors_mod.lib")).unwrap();
    let e = fake.error();
    assert!(e.contains("capacitors_mod.lib") && e.contains("cannot be read"), "{e}");
}
