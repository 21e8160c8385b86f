use spice::{read_values, Device, Nmos, Npn, ReadFault, Rppd, Subckt};

#[test]
fn npn_is_written_with_nx() {
    let q = Device::Npn(Npn {
        name: "Q1A".into(),
        c: "C1".into(),
        b: "INP".into(),
        e: "E1".into(),
        sub: "VSS".into(),
        nx: 10,
    });
    assert_eq!(q.to_string(), "XQ1A C1 INP E1 VSS npn13G2 Nx=10");
}

#[test]
fn rppd_is_written_with_w_and_l() {
    let r = |w_um, l_um| {
        Device::Rppd(Rppd {
            name: "RE1".into(),
            a: "E1".into(),
            b: "TAIL".into(),
            sub: "VSS".into(),
            w_um,
            l_um,
        })
        .to_string()
    };
    assert_eq!(r(60.0, 0.5), "XRE1 E1 TAIL VSS rppd w=60u l=0.5u");
    assert_eq!(r(10.0, 1.85), "XRE1 E1 TAIL VSS rppd w=10u l=1.85u");
}

#[test]
fn nmos_is_written_with_total_width() {
    let m = Device::Nmos(Nmos {
        name: "M1".into(),
        d: "D".into(),
        g: "G".into(),
        s: "S".into(),
        b: "VSS".into(),
        w_um: 8.0,
        l_um: 0.13,
        ng: 4,
    });
    assert_eq!(
        m.to_string(),
        "XM1 D G S VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1"
    );
}

#[test]
fn subckt_is_closed_by_name() {
    let cell = Subckt {
        name: "cell".into(),
        ports: vec!["A".into(), "B".into(), "VSS".into()],
        devices: vec![Device::Rppd(Rppd {
            name: "R1".into(),
            a: "A".into(),
            b: "B".into(),
            sub: "VSS".into(),
            w_um: 0.5,
            l_um: 0.5,
        })],
    };
    assert_eq!(
        cell.to_string(),
        ".subckt cell A B VSS\nXR1 A B VSS rppd w=0.5u l=0.5u\n.ends cell\n"
    );
}

#[test]
fn values_are_read_in_order() {
    let values = read_values("vce_v = 1.376842e+00\n\nv(outn)-v(c1) = -2.5e-03\n").unwrap();
    assert_eq!(
        values,
        vec![
            ("vce_v".to_string(), 1.376842),
            ("v(outn)-v(c1)".to_string(), -2.5e-3)
        ]
    );
}

#[test]
fn garbled_value_line_fails() {
    let error = read_values("vce_v = 1.376842e+00\nError: no such vector vbe\n").unwrap_err();
    assert_eq!(error.line, 2);
    assert_eq!(error.fault, ReadFault::NotNameValue);
    let error = read_values("vce_v = \n").unwrap_err();
    assert_eq!(error.line, 1);
}

#[test]
fn non_finite_value_fails() {
    for text in ["nan", "NaN", "inf", "-inf", "infinity"] {
        let error = read_values(&format!("vce_v = 1.2\nvbc_v = {text}\n")).unwrap_err();
        assert_eq!((error.line, error.fault), (2, ReadFault::NotFinite), "{text}");
    }
    let error = read_values("vbc_v = 1e400\n").unwrap_err();
    assert_eq!(error.fault, ReadFault::NotFinite);
    assert_eq!(read_values("vbc_v = -1e-300\n").unwrap(), vec![("vbc_v".to_string(), -1e-300)]);
}
