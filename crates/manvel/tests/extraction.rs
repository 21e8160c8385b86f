use std::path::{Path, PathBuf};
use std::process::Command;

use manvel::extracted::Extracted;
use manvel::{kit, layout, netlist, record};
use tiler::{Layer, Nets, Piece, Point, Rect, Tile};

/// Magic and the hand figure agree within this share, which a factor of 2 in either whole figure, or in the
/// contact bar that holds most of both, lies far outside. Twice the Via1 term lifts the emitter figure by
/// 18 % and lies outside it too, but half of it lowers the figure by only 9 %, and the plates hold under 5 %.
const AGREEMENT: f64 = 0.15;

// The kit's Cont is 0.16 um square at 0.18 um spacing, and Magic counts a contact bar's cuts on that pitch.
const CONT_SIZE: i64 = 160;
const CONT_PITCH: i64 = 340;
const CONT_LAYER: (i16, i16) = (6, 0);

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

/// Draws vga_core into the test's own folder and runs `signoff extract` there with rc parasitics.
fn extract(record: &record::Record, folder: &Path) -> Extracted {
    let root = root();
    layout::write(record, &root.join("build/cells"), &folder.join("vga_core.gds"))
        .unwrap_or_else(|error| panic!("{error:#}\n(the device cells in build/cells come from `make cells`)"));
    std::fs::write(folder.join("vga_core.spice"), netlist::text(record, Path::new("designs/vga.toml"))).unwrap();
    let config = format!(
        "include = \"{}\"\nname = \"extraction\"\n\n[[cell]]\nname = \"vga_core\"\nlayout = \"vga_core.gds\"\n\
         schematic = \"vga_core.spice\"\nports = \"{}\"\nparasitics = \"rc\"\n",
        root.join("signoff/vga.limits.toml").display(),
        netlist::PORTS.join(" ")
    );
    std::fs::write(folder.join("extraction.toml"), config).unwrap();
    let run = Command::new("signoff")
        .args(["extract", "extraction.toml"])
        .current_dir(folder)
        .output()
        .expect("cannot run signoff");
    assert!(
        run.status.success(),
        "signoff extract failed:\n{}\n{}",
        String::from_utf8_lossy(&run.stdout),
        String::from_utf8_lossy(&run.stderr)
    );
    Extracted::read(&folder.join("build/extracted/vga_core.spice")).unwrap()
}

// HAND CALCULATION

fn label_at(tile: &Tile, text: &str) -> Point {
    tile.labels.iter().find(|label| label.text == text).unwrap_or_else(|| panic!("no label {text}")).rect.center()
}

fn shape_at(nets: &Nets, net: &str, layer: Layer, at: Point) -> Rect {
    nets.plate(net, layer, at).unwrap_or_else(|| panic!("no {layer:?} of {net} at {at:?}"))
}

/// Magic's cut count for the rppd's contact bar on one end.
fn contact_cuts(tile: &Tile, instance: usize, end: &str) -> f64 {
    let view = &tile.views[tile.instances[instance].view];
    let terminal = view.terminals[end].rect;
    let bar = view
        .drawn(CONT_LAYER.0, CONT_LAYER.1)
        .into_iter()
        .find(|bar| terminal.intersection(bar).is_some())
        .unwrap_or_else(|| panic!("{} draws no contact bar under {end}", view.name));
    let length = bar.width().max(bar.height());
    ((length - CONT_SIZE) / CONT_PITCH + 1) as f64
}

struct Figure {
    hand_ohm: f64,
    parts: String,
}

/// The emitters' current runs straight down the Metal2 plate from the label, through the Via1 rows and
/// the Metal1 landing, into the contact bar of Re.
fn emitter_path(tile: &Tile, nets: &Nets, emitter: &str, resistor: &str) -> Figure {
    let at = label_at(tile, emitter);
    let instance = tile.instances.iter().position(|instance| instance.name == resistor).unwrap();
    let terminal = tile.terminal(instance, "B").unwrap().rect;
    let plate = shape_at(nets, emitter, Layer::Metal2, at);
    let landing = shape_at(nets, emitter, Layer::Metal1, terminal.center());
    let cuts: Vec<Rect> = nets
        .net(emitter)
        .into_iter()
        .filter(|member| member.layer == Layer::Via1 && landing.intersection(&member.rect).is_some())
        .map(|member| member.rect)
        .collect();
    assert!(!cuts.is_empty(), "no Via1 on the landing of {resistor}");
    let via_y = cuts.iter().map(|cut| cut.center().y as f64).sum::<f64>() / cuts.len() as f64;

    let metal2 = kit::METAL2_SHEET_OHM * (at.y as f64 - via_y).abs() / plate.width() as f64;
    let vias = kit::VIA1_OHM / cuts.len() as f64;
    let metal1 = kit::METAL1_SHEET_OHM * (via_y - terminal.center().y as f64).abs() / landing.width() as f64;
    let contacts = kit::CONT_OHM / contact_cuts(tile, instance, "B");
    Figure {
        hand_ohm: metal2 + vias + metal1 + contacts,
        parts: format!(
            "Metal2 {metal2:.4}, {} Via1 {vias:.4}, Metal1 {metal1:.4}, contact bar {contacts:.4} ohm",
            cuts.len()
        ),
    }
}

/// The current runs sideways along the tail plate from the label at the centre to the middle of Re. A plate deeper
/// than the slit rule allows is drawn as bars, and the ribs across the slits between them leave only short openings,
/// so the bars that reach from the label to Re carry the current as one plate of their depth together.
fn tail_path(tile: &Tile, nets: &Nets, resistor: &str) -> (Figure, f64) {
    let at = label_at(tile, "TAIL");
    let instance = tile.instances.iter().position(|instance| instance.name == resistor).unwrap();
    let terminal = tile.terminal(instance, "A").unwrap().rect;
    shape_at(nets, "TAIL", Layer::Metal1, at);
    let reach = Rect::new(at.x.min(terminal.center().x), at.y, at.x.max(terminal.center().x), at.y);
    let bars: Vec<Rect> = nets
        .net("TAIL")
        .into_iter()
        .filter(|member| matches!(member.piece, Piece::Shape(_)) && member.layer == Layer::Metal1)
        .filter(|member| member.rect.left <= reach.left && member.rect.right >= reach.right)
        .map(|member| member.rect)
        .collect();
    let depth: i64 = bars.iter().map(|bar| bar.height()).sum();
    let metal1 = kit::METAL1_SHEET_OHM * reach.width() as f64 / depth as f64;
    let contacts = kit::CONT_OHM / contact_cuts(tile, instance, "A");
    let path = Figure {
        hand_ohm: metal1 + contacts,
        parts: format!("Metal1 {metal1:.4} in {} bars {:.3} um deep, contact bar {contacts:.4} ohm", bars.len(), tiler::um(depth)),
    };
    (path, metal1)
}

// JUDGEMENT

/// The figures of one side, in ohm.
struct Side {
    magic_emitter: f64,
    hand_emitter: f64,
    magic_tail: f64,
    hand_tail: f64,
    tail_metal: f64,
}

impl Side {
    /// Magic against the hand figure on both paths, and the wiring against its share of Re. The extracted rppd
    /// takes its credit off each end, so what the emitter wiring adds over the schematic is Magic's figure
    /// less that credit.
    fn faults(&self, emitter: &str, credit_ohm: f64, share_ohm: f64) -> Vec<String> {
        let mut found = Vec::new();
        for (what, magic, hand) in [
            ("emitter path", self.magic_emitter, self.hand_emitter),
            ("tail path", self.magic_tail, self.hand_tail),
        ] {
            if !((magic / hand - 1.0).abs() <= AGREEMENT) {
                found.push(format!("{emitter} {what}: Magic {magic:.4} ohm against {hand:.4} ohm by hand"));
            }
        }
        let added = self.magic_emitter - credit_ohm;
        if !(added <= share_ohm) {
            found.push(format!("{emitter}: the emitter wiring adds {added:.4} ohm, above {share_ohm:.4}"));
        }
        if !(self.tail_metal <= share_ohm) {
            found.push(format!("{emitter}: the tail plate adds {:.4} ohm of Metal1, above {share_ohm:.4}", self.tail_metal));
        }
        found
    }
}

fn inside() -> Side {
    Side { magic_emitter: 0.14, hand_emitter: 0.15, magic_tail: 0.20, hand_tail: 0.20, tail_metal: 0.08 }
}

#[test]
fn sides_just_past_each_limit_fail() {
    let (credit, share) = (0.1, 0.09);
    assert!(inside().faults("E1", credit, share).is_empty());

    let cases: [(&str, fn(&mut Side)); 7] = [
        ("Magic 0.1730 ohm against 0.1500", |side| side.magic_emitter = 0.173),
        ("Magic 0.1270 ohm against 0.1500", |side| side.magic_emitter = 0.127),
        ("Magic 0.2000 ohm against 0.1735", |side| side.hand_tail = 0.1735),
        ("Magic 0.2000 ohm against 0.2360", |side| side.hand_tail = 0.236),
        ("adds 0.0910 ohm", |side| side.magic_emitter = 0.191),
        ("adds 0.0910 ohm of Metal1", |side| side.tail_metal = 0.091),
        ("against NaN ohm", |side| side.hand_emitter = f64::NAN),
    ];
    for (words, change) in cases {
        let mut side = inside();
        change(&mut side);
        let found = side.faults("E1", credit, share);
        assert!(found.iter().any(|line| line.contains(words)), "expected `{words}` in {found:#?}");
    }
}

// EMITTER AND TAIL PATHS

#[test]
fn emitter_and_tail_paths_match_the_hand_calculation() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let tile = layout::draw(&record, &root.join("build/cells")).unwrap();
    let nets = Nets::trace(&tile).unwrap();
    let extracted = extract(&record, &scratch("extraction"));

    let re = &record.degeneration;
    let re_ohm = kit::rppd_ohm(re.w_um, re.l_um);
    let credit_ohm = kit::RPPD_POSTSIM_CREDIT_OHM_UM / re.w_um;
    let share_ohm = kit::DEGENERATION_WIRING_SHARE * re_ohm;
    println!("Re {re_ohm:.4} ohm, wiring share {share_ohm:.4} ohm, the model's contact credit {credit_ohm:.4} ohm");

    let mut faults = Vec::new();
    for (emitter, resistor) in [("E1", "RE1"), ("E2", "RE2")] {
        // Magic's figures
        let emitters = extracted.terminals("npn13G2", 2, emitter);
        let re_end = extracted.ends("rppd", emitter);
        let magic_emitter = extracted.resistance(&emitters, &re_end).unwrap();
        let tail_end: Vec<String> = extracted
            .instances
            .iter()
            .filter(|instance| instance.model == "rppd" && instance.nodes.iter().any(|node| re_end.contains(node)))
            .flat_map(|instance| instance.nodes[..2].to_vec())
            .filter(|node| Extracted::is_on(node, "TAIL"))
            .collect();
        let magic_tail = extracted.resistance(&["TAIL".to_string()], &tail_end).unwrap();

        // by hand
        let hand_emitter = emitter_path(&tile, &nets, emitter, resistor);
        let (hand_tail, tail_metal) = tail_path(&tile, &nets, resistor);
        println!(
            "{emitter}: emitters to {resistor} {magic_emitter:.4} ohm from Magic, {:.4} by hand ({})",
            hand_emitter.hand_ohm, hand_emitter.parts
        );
        println!(
            "{emitter}: TAIL to {resistor} {magic_tail:.4} ohm from Magic, {:.4} by hand ({})",
            hand_tail.hand_ohm, hand_tail.parts
        );

        let added = magic_emitter - credit_ohm;
        println!("{emitter}: the emitter wiring adds {added:.4} ohm, {:.2} % of Re", 100.0 * added / re_ohm);
        let side = Side {
            magic_emitter,
            hand_emitter: hand_emitter.hand_ohm,
            magic_tail,
            hand_tail: hand_tail.hand_ohm,
            tail_metal,
        };
        faults.extend(side.faults(emitter, credit_ohm, share_ohm));
    }
    assert!(faults.is_empty(), "{faults:#?}");
}
