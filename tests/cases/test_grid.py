import pytest

from lodegrid_sizer import grid


def test_decode_is_multiplication():
    assert grid.to_um(9) == pytest.approx(0.45)
    assert grid.to_um(10) == pytest.approx(0.5)
    assert grid.to_count(0.45) == 9
    assert grid.to_count(22.5) == 450


@pytest.mark.parametrize("value", [9.0, "9", True, None])
def test_non_integer_gene_refused(value):
    with pytest.raises(grid.SizeError, match="integer"):
        grid.to_um(value)


def test_size_off_grid_refused():
    with pytest.raises(grid.SizeError, match="placement grid"):
        grid.to_count(0.42)


def test_model_bin_edges_5v():
    grid.check_mos("nfet_g5v0d10v5", 0.45, 0.5, 1)
    grid.check_mos("pfet_g5v0d10v5", 0.42, 0.5, 1)
    with pytest.raises(grid.SizeError, match="L = 0.45 um is outside"):
        grid.check_mos("nfet_g5v0d10v5", 0.45, 0.45, 1)
    with pytest.raises(grid.SizeError, match="finger W = 0.4 um is outside"):
        grid.check_mos("pfet_g5v0d10v5", 0.40, 0.5, 1)


def test_model_bins_native():
    # the kit's combined models bin the native device continuously from 0.9 um up to 25.25 um
    grid.check_mos("nfet_05v0_nvt", 1.0, 0.9, 1)
    grid.check_mos("nfet_05v0_nvt", 1.0, 1.5, 1)
    grid.check_mos("nfet_05v0_nvt", 1.0, 25.2, 1)
    with pytest.raises(grid.SizeError, match="outside"):
        grid.check_mos("nfet_05v0_nvt", 1.0, 0.85, 1)
    with pytest.raises(grid.SizeError, match="outside"):
        grid.check_mos("nfet_05v0_nvt", 1.0, 25.25, 1)


def test_largest_bin_edge_is_outside():
    # the last 5 V bin ends at L = 20.2 um, which no bin holds
    grid.check_mos("nfet_g5v0d10v5", 1.0, 20.15, 1)
    with pytest.raises(grid.SizeError, match="L = 20.2 um is outside"):
        grid.check_mos("nfet_g5v0d10v5", 1.0, 20.2, 1)
    assert grid.round_inward(0.5, 30.0, "nfet_g5v0d10v5", "length") == (10, 403)
    assert grid.round_inward(0.5, 20.2, "pfet_g5v0d10v5", "length") == (10, 403)


@pytest.mark.parametrize("fingers", [0, -1, 1.0])
def test_bad_finger_count_refused(fingers):
    with pytest.raises(grid.SizeError, match="finger count"):
        grid.check_mos("nfet_g5v0d10v5", 1.0, 0.5, fingers)


def test_unknown_device_refused():
    with pytest.raises(grid.SizeError, match="no model bins"):
        grid.check_mos("nokit_nfet", 1.0, 0.5, 1)


def test_mim_side_limits():
    grid.check_mim(2.0)
    grid.check_mim(30.0)
    with pytest.raises(grid.SizeError):
        grid.check_mim(1.95)
    with pytest.raises(grid.SizeError):
        grid.check_mim(30.05)


def test_round_inward_width_floor():
    # 0.42 um becomes 0.45 um, never 0.40 um
    low, high = grid.round_inward(0.42, 2.02, "nfet_g5v0d10v5", "width")
    assert (low, high) == (9, 40)
    low, high = grid.round_inward(0.30, 1.0, "nfet_g5v0d10v5", "width")
    assert low == 9


def test_round_inward_length_floor():
    low, high = grid.round_inward(0.45, 4.0, "pfet_g5v0d10v5", "length")
    assert (low, high) == (10, 80)


def test_round_inward_native_floor():
    low, high = grid.round_inward(0.5, 3.0, "nfet_05v0_nvt", "length")
    assert (grid.to_um(low), grid.to_um(high)) == (pytest.approx(0.9), pytest.approx(3.0))


def test_empty_range_refused():
    with pytest.raises(grid.SizeError, match="empty range"):
        grid.round_inward(0.46, 0.49)
    with pytest.raises(grid.SizeError, match="empty range"):
        grid.round_inward(0.1, 0.44, "nfet_g5v0d10v5", "width")


def test_wrong_kit_refused():
    grid.check_kit("sky130")
    with pytest.raises(grid.SizeError, match="nokit"):
        grid.check_kit("nokit")
