use manvel::{extremes, layout, record};
use tiler::{Layer, Nets};

mod common;
use common::root;

// SAMPLE OF THE SPACE
// The device cells of the sample come from `make extremes-records`, which writes them into
// build/extremes/sample/cells for the sample of the search's base, the hand-written record, so the test takes
// its sample from that record too.

fn sample() -> Vec<record::Record> {
    let base = record::load(&root().join("designs/vga_hand.toml")).unwrap();
    let space = manvel::model::size::space::load(&root().join("designs/vga_search.toml")).unwrap();
    extremes::sample(&base, &space).unwrap()
}

#[test]
fn every_sampled_point_draws() {
    let cells = root().join("build/extremes/sample/cells");
    let records = sample();
    assert!(records.len() >= 12, "the sample holds {} points", records.len());
    let mut refused = Vec::new();
    for (index, record) in records.iter().enumerate() {
        let drawn = [layout::draw(record, &cells), layout::dac::draw(record, &cells), layout::bias::draw(record, &cells), layout::vga::draw(record, &cells)];
        for tile in drawn {
            if let Err(error) = tile {
                refused.push(format!("point {index}: {error:#}"));
            }
        }
    }
    assert!(refused.is_empty(), "{refused:#?}\n(the device cells in build/extremes/sample/cells come from `make extremes-records`)");
}

#[test]
fn the_sample_holds_both_extremes_and_every_value_of_every_list() {
    let records = sample();
    let space = manvel::model::size::space::load(&root().join("designs/vga_search.toml")).unwrap();
    let (smallest, largest) = (&records[0], &records[1]);
    assert_eq!((smallest.input_pair.nx, smallest.input_pair.parallel), (6, 3));
    assert_eq!((largest.input_pair.nx, largest.input_pair.parallel), (10, 4));
    assert_eq!((smallest.degeneration.w_um, largest.degeneration.w_um), (27.5, 60.0));
    assert_eq!((smallest.tail.max_ma, largest.tail.max_ma), (12.0, 21.0));
    for w in &space.degeneration_w_um {
        assert!(records.iter().any(|record| record.degeneration.w_um == *w), "no point has Re w = {w}");
    }
    for l in &space.load_l_um {
        assert!(records.iter().any(|record| record.load.l_um == *l), "no point has RL l = {l}");
    }
    for max_ma in &space.max_ma {
        assert!(records.iter().any(|record| record.tail.max_ma == *max_ma), "no point has I_max = {max_ma}");
    }
}

#[test]
fn the_extreme_bias_networks_sit_at_the_loader_bounds() {
    let records = sample();
    let (smallest, largest) = (&records[0], &records[1]);
    let fast = 1.0 - manvel::kit::RPPD_SPREAD;
    let drawn = smallest.bias.supply_ma(fast);
    assert!(drawn <= record::BIAS_MA_MAX && drawn > record::BIAS_MA_MAX - 0.002, "the smallest networks draw {drawn:.4} mA");
    let input_ohm = largest.bias.input_ohm();
    assert!(input_ohm <= record::INPUT_OHM_MAX && input_ohm > record::INPUT_OHM_MAX - 20.0, "the largest input network is {input_ohm:.0} ohm");
}

// WIRE WIDTH FROM THE RECORD'S CURRENT
// The chosen point of a make size run has I_max = 16 mA. At the fast corner the rppd reference is 10 % low, so
// the code-5 tail is 16/0.9 = 17.78 mA, and the largest word adds 0.8 mA: 18.58 mA, 9.29 mA a side. The core's
// supply plate carries a side at 1 mA per um of Metal1, so it is 9.29 um deep, on the 5 nm grid 9.290 um.

#[test]
fn the_supply_plate_takes_the_record_s_own_side_current() {
    let record = record::load(&root().join("tests/cases/record_chosen_point.toml")).unwrap();
    assert!((layout::side_ma(&record) - 9.2889).abs() < 1e-3, "{}", layout::side_ma(&record));
    let cells = root().join("build/extremes/sample/cells");
    let tile = layout::draw(&record, &cells).unwrap_or_else(|error| panic!("{error:#}\n(make extremes-records)"));
    let nets = Nets::trace(&tile).unwrap();
    let label = tile.labels.iter().find(|label| label.text == "VDD").unwrap();
    let plate = nets.plate("VDD", Layer::Metal1, label.rect.center()).unwrap();
    assert_eq!(plate.height(), 9290);
}

#[test]
fn the_hand_record_keeps_the_budget() {
    let record = record::load(&root().join("designs/vga_hand.toml")).unwrap();
    assert_eq!(layout::tail_ma(&record), record::TAIL_MAX_MA);
}
