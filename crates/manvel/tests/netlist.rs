use std::path::{Path, PathBuf};
use std::process::Command;

use manvel::{netlist, record};

/// The expected file, with the sizes taken from the record so that a resized
/// record still checks every connection and device form.
fn vga_core(record: &record::Record) -> String {
    let (input, cascode) = (record.input_pair.nx, record.cascode.nx);
    let (re, rl) = (&record.degeneration, &record.load);
    let mut lines = vec![
        "* manvel netlist wrote this file from designs/vga.toml".to_string(),
        ".subckt vga_core VDD VSS INP INN OUTP OUTN VCAS TAIL".to_string(),
    ];
    for (name, nodes, nx, parallel) in [
        ("XQ1", "C1 INP E1", input, record.input_pair.parallel),
        ("XQ2", "C2 INN E2", input, record.input_pair.parallel),
        ("XQ3", "OUTN VCAS C1", cascode, record.cascode.parallel),
        ("XQ4", "OUTP VCAS C2", cascode, record.cascode.parallel),
    ] {
        for copy in ['A', 'B', 'C', 'D'].iter().take(parallel as usize) {
            lines.push(format!("{name}{copy} {nodes} VSS npn13G2 Nx={nx}"));
        }
    }
    lines.extend([
        format!("XRE1 E1 TAIL VSS rppd w={}u l={}u", re.w_um, re.l_um),
        format!("XRE2 E2 TAIL VSS rppd w={}u l={}u", re.w_um, re.l_um),
        format!("XRL1 VDD OUTN VSS rppd w={}u l={}u", rl.w_um, rl.l_um),
        format!("XRL2 VDD OUTP VSS rppd w={}u l={}u", rl.w_um, rl.l_um),
        ".ends vga_core".to_string(),
    ]);
    lines.join("\n") + "\n"
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let path =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}

#[test]
fn parallel_devices_are_lettered() {
    let record = record::load(&root().join("tests/cases/record_limits.toml")).unwrap();
    let text = netlist::vga_core(&record).to_string();
    for name in ["XQ1A", "XQ1B", "XQ1C", "XQ1D", "XQ2D", "XQ3A", "XQ4A"] {
        assert!(
            text.contains(&format!("{name} ")),
            "{name} missing from\n{text}"
        );
    }
    assert!(text.contains("XQ3B ") && !text.contains("XQ3C"), "{text}");
    assert!(!text.contains("ptap1"), "{text}");
}

#[test]
fn netlist_command_writes_vga_core() {
    let out = scratch("netlist");
    let status = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .current_dir(root())
        .args(["netlist", "--out"])
        .arg(&out)
        .status()
        .unwrap();
    assert!(status.success());
    let text = std::fs::read_to_string(out.join("vga_core.spice")).unwrap();
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    assert_eq!(text, vga_core(&record));
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn netlist_command_reports_bad_record() {
    let out = scratch("netlist-nokit");
    let output = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .current_dir(root())
        .args([
            "netlist",
            "--design",
            "tests/cases/record_nokit.toml",
            "--out",
        ])
        .arg(&out)
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(1));
    let stderr = String::from_utf8(output.stderr).unwrap();
    assert!(
        stderr.starts_with("manvel: tests/cases/record_nokit.toml:1: "),
        "{stderr}"
    );
    assert!(!out.exists());
}

// BIAS NETWORKS AND THE WHOLE BLOCK

/// Each side's cascode half is two top and two bottom segments in series, so that both sides in parallel
/// make the record's divider, and each input has its own divider.
#[test]
fn vga_bias_holds_both_networks() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let bias = &record.bias;
    let line = |name: &str, a: &str, b: &str, l: f64| format!("X{name} {a} {b} VSS rppd w={}u l={l}u", bias.w_um);
    let mut expected = vec![".subckt vga_bias VDD VSS VCAS INP INN".to_string()];
    for (side, input) in [(1, "INP"), (2, "INN")] {
        expected.extend([
            line(&format!("RCT{side}A"), "VDD", &format!("CT{side}"), bias.cascode_top_l_um),
            line(&format!("RCT{side}B"), &format!("CT{side}"), "VCAS", bias.cascode_top_l_um),
            line(&format!("RCB{side}A"), "VCAS", &format!("CB{side}"), bias.cascode_bottom_l_um),
            line(&format!("RCB{side}B"), &format!("CB{side}"), "VSS", bias.cascode_bottom_l_um),
            line(&format!("RIT{side}"), "VDD", input, bias.input_top_l_um),
            line(&format!("RIB{side}"), input, "VSS", bias.input_bottom_l_um),
        ]);
    }
    expected.push(".ends vga_bias".to_string());
    assert_eq!(netlist::vga_bias(&record).to_string(), expected.join("\n") + "\n");
}

/// The core, the DAC and the bias networks meet at TAIL and VCAS, and share the inputs.
#[test]
fn vga_joins_the_three_cells() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let expected = [
        ".subckt vga VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5",
        "xcore VDD VSS INP INN OUTP OUTN VCAS TAIL vga_core",
        "xdac VDD VSS TAIL D0 D1 D2 D3 D4 D5 vga_dac",
        "xbias VDD VSS VCAS INP INN vga_bias",
        ".ends vga",
    ];
    assert_eq!(netlist::vga(&record).to_string(), expected.join("\n") + "\n");
}
