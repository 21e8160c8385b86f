use std::path::PathBuf;

use manvel::extracted::{resistance, Extracted, Resistor};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases").join(name)
}

fn failure(name: &str) -> String {
    match Extracted::read(&case(name)) {
        Ok(netlist) => panic!("{name} read as {netlist:?}"),
        Err(error) => format!("{error:#}"),
    }
}

fn resistor(a: &str, b: &str, ohm: f64) -> Resistor {
    Resistor { name: format!("R{a}{b}"), a: a.to_string(), b: b.to_string(), ohm }
}

fn nodes(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

// READING

#[test]
fn the_bridge_reads_its_devices_and_wires() {
    let netlist = Extracted::read(&case("extracted_bridge.spice")).unwrap();
    assert_eq!(netlist.instances.len(), 2);
    assert_eq!(netlist.resistors.len(), 6);
    assert_eq!(netlist.terminals("npn13G2", 2, "E1"), nodes(&["e1"]));
    assert_eq!(netlist.ends("rppd", "E1"), nodes(&["e1__t0"]));
    assert_eq!(netlist.ends("rppd", "TAIL"), nodes(&["TAIL"]));
}

#[test]
fn a_missing_netlist_fails_with_its_path() {
    let message = failure("extracted_absent.spice");
    assert!(message.contains("extracted_absent.spice"), "{message}");
}

#[test]
fn an_unknown_line_fails_at_its_number() {
    let message = failure("extracted_garbled.spice");
    assert!(message.contains("line 11: cannot read `L1 e1 VSS 1n`"), "{message}");
}

#[test]
fn a_non_finite_resistance_fails() {
    let message = failure("extracted_nan.spice");
    assert!(message.contains("line 7: `nan` is not a resistance"), "{message}");
}

#[test]
fn a_netlist_without_its_subcircuit_fails() {
    let error = Extracted::parse("R1 a b 1\n").unwrap_err().to_string();
    assert!(error.contains("outside the subcircuit"), "{error}");
    let error = Extracted::parse(".subckt cell a b\nR1 a b 1\n").unwrap_err().to_string();
    assert!(error.contains("no complete .subckt"), "{error}");
}

#[test]
fn a_net_holds_its_name_and_its_rc_pieces_only() {
    assert!(Extracted::is_on("e1", "E1"));
    assert!(Extracted::is_on("e1__label10xt0", "E1"));
    assert!(Extracted::is_on("TAIL", "tail"));
    assert!(!Extracted::is_on("e10", "E1"));
    assert!(!Extracted::is_on("e1_x", "E1"));
    assert!(!Extracted::is_on("xcore_e1", "E1"));
}

// RESISTANCE

#[test]
fn the_bridge_is_1_4_ohm() {
    // by hand: the inner nodes settle at 4/7 V and 3/7 V, so 5/7 A leaves the emitter
    let netlist = Extracted::read(&case("extracted_bridge.spice")).unwrap();
    let ohm = netlist.resistance(&nodes(&["e1"]), &nodes(&["e1__t0"])).unwrap();
    assert!((ohm - 1.4).abs() < 1e-12, "{ohm}");
    let back = netlist.resistance(&nodes(&["e1__t0"]), &nodes(&["e1"])).unwrap();
    assert!((back - 1.4).abs() < 1e-12, "{back}");
}

#[test]
fn grouped_nodes_count_as_one() {
    // two 2 ohm legs from two emitter pieces into one end give 1 ohm
    let wires = [resistor("e1", "t", 2.0), resistor("e1__2", "t", 2.0)];
    let ohm = resistance(&wires, &nodes(&["e1", "e1__2"]), &nodes(&["t"])).unwrap();
    assert!((ohm - 1.0).abs() < 1e-12, "{ohm}");
    let one = resistance(&wires, &nodes(&["e1"]), &nodes(&["t"])).unwrap();
    assert!((one - 2.0).abs() < 1e-12, "{one}");
}

#[test]
fn an_open_path_fails() {
    let netlist = Extracted::read(&case("extracted_open.spice")).unwrap();
    let error = netlist.resistance(&nodes(&["e1"]), &nodes(&["e1__t0"])).unwrap_err().to_string();
    assert!(error.contains("no wire resistor joins"), "{error}");
}

#[test]
fn empty_or_shared_ends_fail() {
    let wires = [resistor("a", "b", 1.0)];
    assert!(resistance(&wires, &[], &nodes(&["b"])).is_err());
    let error = resistance(&wires, &nodes(&["a"]), &nodes(&["a", "b"])).unwrap_err().to_string();
    assert!(error.contains("share a node"), "{error}");
    assert!(resistance(&[resistor("a", "b", 0.0)], &nodes(&["a"]), &nodes(&["b"])).is_err());
}
