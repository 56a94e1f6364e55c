from lna import crossings


def passing():
    found = {figure: 0.0 for table in crossings.BLOCK_BENCHES.values() for figure in table}
    found |= {"istg_error_pct": 1.0, "ibuf_error_pct": -1.0, "stage_current_ma": 3.4, "buffer_current_ma": 3.0,
              "q_2g4": 50.0, "q_n_5g2": 80.0, "z_peak_ohm": 4.7, "s21_2g4_db": 14.0, "s21_5g2_db": 13.0,
              "s11_2g4_db": -12.0, "s11_5g2_db": -10.0, "s11_band_2g4_db": -8.0, "s11_band_5g2_db": -9.0,
              "mu_min": 1.04, "nf_2g4_db": 3.0, "nf_5g2_db": 3.5, "nf_band_2g4_db": 3.2, "nf_band_5g2_db": 3.6,
              "peak_error_2g4_pct": 0.5, "peak_error_5g2_pct": 1.0}
    return found


def test_a_passing_crossing_has_no_miss():
    assert list(crossings.misses(passing())) == []


def test_misses_on_either_side_of_a_window():
    low = passing() | {"stage_current_ma": 2.4}
    high = passing() | {"stage_current_ma": 4.6}
    assert list(crossings.misses(low)) == ["stage_current_ma"]
    assert list(crossings.misses(high)) == ["stage_current_ma"]


def test_missing_figure_is_a_miss():
    found = passing()
    del found["nf_5g2_db"]
    assert list(crossings.misses(found)) == ["nf_5g2_db"]


def test_band_worst_over_the_limit_is_a_miss():
    assert list(crossings.misses(passing() | {"s11_band_2g4_db": -6.5})) == ["s11_band_2g4_db"]


def test_every_process_meets_both_supply_and_temperature_ends():
    ends = {(process, vdd, temp) for process, vdd, temp, _, _ in crossings.CROSSINGS.values()}
    assert {(p, v, t) for p in ("tt", "ss", "ff") for v in (1.08, 1.32) for t in (-40, 85)} <= ends
