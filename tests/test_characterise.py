"""Characterisation tables"""

import csv
import math

import pytest

from resub import characterise, kits, spice

BOLTZMANN_OVER_Q = 8.617333e-5

# A_VT of each device as the kit's mismatch parameters give it (mV um)
KIT_AVT = {"nfet_g5v0d10v5": 8.2, "pfet_g5v0d10v5": 12.0, "sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}

ALL_DEVICES = [(kit_name, item) for kit_name in characterise.DEVICES for item in characterise.devices(kit_name)]


def read_rows(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def write_table(path, curves, header=characterise.COLUMNS, generator=True):
    """A small table with one curve per (L, V_DS): gm/ID falls from 25 /V as V_GS rises."""
    lines = [f"# {characterise.GENERATOR}"] if generator else []
    lines.append(",".join(header))
    for (length, vds), points in curves.items():
        for vgs, density, gm_id in points:
            lines.append(f"{length},{vds},{vgs},{density},{gm_id},0.8,0.78,0.05")
    path.write_text("\n".join(lines) + "\n")
    return path


def simple_curves(lengths=(1, 4)):
    points = [(0.5, 0.001, 25.0), (0.7, 0.02, 20.0), (0.9, 0.2, 12.0), (1.1, 0.8, 6.0)]
    return {(length, 0.3): [(vgs, density / length, gm_id) for vgs, density, gm_id in points] for length in lengths}


@pytest.mark.parametrize("kit_name, item", ALL_DEVICES, ids=[item.name for _, item in ALL_DEVICES])
def test_every_corner_has_a_table(kit_name, item):
    kit = kits.get(kit_name)
    for corner in kit.design_corners():
        path = characterise.table_path(kit_name, item, corner.name)
        assert path.read_text().startswith(f"# {characterise.GENERATOR}")
        table = characterise.Table(path)
        assert table.lengths[0] == item.min_length
        assert table.lengths[-1] == characterise.LENGTHS_UM[-1]
        assert table.vds_values == list(characterise.VDS_V)


def test_committed_table_rebuilds(tmp_path):
    kit = kits.get("sky130A")
    item = characterise.device("sky130A", "nfet_g5v0d10v5")
    corner = kits.find_corner(kit, "ss_cold")
    print("rebuilding the nfet_g5v0d10v5 table at ss_cold")
    built = characterise.characterise_one(kit, item, corner, tmp_path / "runs", tmp_path / "tables")
    committed = read_rows(characterise.table_path("sky130A", item, "ss_cold"))
    rebuilt = read_rows(built)
    assert len(rebuilt) == len(committed)
    for old, new in zip(committed, rebuilt):
        for column in characterise.COLUMNS:
            assert float(new[column]) == pytest.approx(float(old[column]), rel=1e-4, abs=1e-12), column


@pytest.mark.parametrize("kit_name, item", ALL_DEVICES, ids=[item.name for _, item in ALL_DEVICES])
def test_weak_inversion_gm_id_against_the_slope_factor(kit_name, item):
    # n from the subthreshold swing over 100 mV around the peak of gm/ID, U_T from the temperature
    rows = [row for row in read_rows(characterise.table_path(kit_name, item, "tt_27"))
            if float(row["l_um"]) == 2.0 and float(row["vds_v"]) == characterise.VDS_V[-1]]
    peak = max(range(1, len(rows) - 1), key=lambda index: float(rows[index]["gm_id_per_v"]))
    low, middle, high = rows[peak - 1:peak + 2]
    rise = math.log(float(high["id_ua_per_um"]) / float(low["id_ua_per_um"]))
    thermal = BOLTZMANN_OVER_Q * 300.15
    slope_factor = (float(high["vgs_v"]) - float(low["vgs_v"])) / (thermal * rise)
    hand = 1 / (slope_factor * thermal)
    print(f"{item.name}: n = {slope_factor:.3f} at {middle['vgs_v']} V, 1/(n U_T) = {hand:.2f} /V, "
          f"table {middle['gm_id_per_v']} /V")
    assert 1.0 < slope_factor < 2.5
    assert float(middle["gm_id_per_v"]) == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("kit_name, item", ALL_DEVICES, ids=[item.name for _, item in ALL_DEVICES])
def test_threshold_against_a_constant_current_extraction(kit_name, item, tmp_path):
    # a separate fine sweep of one device, where ngspice's measure finds 100 nA times W/L
    kit = kits.get(kit_name)
    corner = kit.typical()
    length, vds = 2.0, characterise.VDS_V[0]
    target = characterise.CRITICAL_CURRENT * characterise.WIDTH_UM / length
    sign = item.polarity
    deck = "\n".join([f"* constant-current threshold of {item.name}", *kit.model_lines(corner), ".temp 27",
                      "vsweep sweep 0 0", f"egate g 0 sweep 0 {sign}", f"vd d 0 {sign * vds}",
                      f"xdut d g 0 0 {item.model} w={characterise.WIDTH_UM:g}{item.unit} l={length:g}{item.unit}",
                      ".control", "dc vsweep 0.2 1.6 0.001", f"let drain = abs(i(vd))",
                      f"meas dc vt_cc when drain={target:g} rise=1", "print vt_cc", ".endc", ".end", ""])
    print(f"extracting the constant-current threshold of {item.name}")
    separate = spice.run(deck, tmp_path / "run", kit, wanted=["vt_cc"])["vt_cc"]
    table = characterise.table(kit_name, item.name, corner.name)
    curve = table.curves[(length, vds)]
    strong = table.point(length, vds, density=curve.density[-1] / 2)
    print(f"{item.name}: measured {separate:.4f} V, table {curve.vt_cc:.4f} V, model vth {strong['vth']:.4f} V")
    assert curve.vt_cc == pytest.approx(separate, abs=0.003)
    assert strong["vth"] == pytest.approx(separate, abs=0.06)


@pytest.mark.parametrize("kit_name, item", ALL_DEVICES, ids=[item.name for _, item in ALL_DEVICES])
def test_mismatch_against_the_kit(kit_name, item):
    measured = characterise.mismatch(kit_name, item.name) * 1e3
    print(f"{item.name}: A_VT {measured:.2f} mV um, kit {KIT_AVT[item.name]} mV um")
    assert measured == pytest.approx(KIT_AVT[item.name], rel=0.06)


def test_tabulated_point_is_returned(tmp_path):
    table = characterise.Table(write_table(tmp_path / "t.csv", simple_curves()))
    point = table.point(1.0, 0.3, gm_id=20.0)
    assert point["vgs"] == pytest.approx(0.7)
    assert point["density"] == pytest.approx(0.02)
    point = table.point(1.0, 0.3, density=0.2)
    assert point["gm_id"] == pytest.approx(12.0)


def test_lengths_interpolate_in_log(tmp_path):
    table = characterise.Table(write_table(tmp_path / "t.csv", simple_curves()))
    point = table.point(2.0, 0.3, gm_id=20.0)
    assert point["density"] == pytest.approx((0.02 + 0.005) / 2)


def test_lengths_in_either_order(tmp_path):
    curves = simple_curves()
    reverse = dict(reversed(list(curves.items())))
    first = characterise.Table(write_table(tmp_path / "a.csv", curves))
    second = characterise.Table(write_table(tmp_path / "b.csv", reverse))
    assert first.lengths == second.lengths == [1, 4]
    assert first.point(2.0, 0.3, gm_id=15.0) == second.point(2.0, 0.3, gm_id=15.0)


@pytest.mark.parametrize("length, vds, query", [
    (0.999, 0.3, {"gm_id": 20.0}),
    (4.001, 0.3, {"gm_id": 20.0}),
    (2.0, 0.3, {"gm_id": 25.01}),
    (2.0, 0.3, {"gm_id": 5.99}),
    (1.0, 0.3, {"density": 0.000999}),
    (1.0, 0.3, {"density": 0.801}),
    (1.0, 1.0, {"gm_id": 20.0}),
    (1.0, 0.3, {"density": 0.0}),
    (1.0, 0.3, {}),
    (1.0, 0.3, {"gm_id": 20.0, "density": 0.02}),
])
def test_point_just_outside_is_refused(tmp_path, length, vds, query):
    table = characterise.Table(write_table(tmp_path / "t.csv", simple_curves()))
    with pytest.raises(characterise.TableError):
        table.point(length, vds, **query)


def test_edges_are_inside(tmp_path):
    table = characterise.Table(write_table(tmp_path / "t.csv", simple_curves()))
    assert table.point(1.0, 0.3, gm_id=25.0)["vgs"] == pytest.approx(0.5)
    assert table.point(4.0, 0.3, gm_id=6.0)["vgs"] == pytest.approx(1.1)
    assert table.point(1.0, 0.3, density=0.8)["vgs"] == pytest.approx(1.1)


def test_gm_id_reached_twice_is_refused(tmp_path):
    # the hump of a halo-doped long channel: gm/ID dips and rises again before it falls for good
    points = [(0.5, 0.001, 25.0), (0.6, 0.005, 17.0), (0.7, 0.02, 18.0), (0.9, 0.2, 12.0)]
    table = characterise.Table(write_table(tmp_path / "t.csv", {(1, 0.3): points}))
    with pytest.raises(characterise.TableError, match="look it up by current density"):
        table.point(1.0, 0.3, gm_id=17.5)
    assert table.point(1.0, 0.3, gm_id=20.0)["vgs"] == pytest.approx(0.5625)
    assert table.point(1.0, 0.3, density=0.01)["vgs"] == pytest.approx(0.65)


def test_missing_table_fails(tmp_path):
    with pytest.raises(characterise.TableError, match="no such table"):
        characterise.Table(tmp_path / "absent.csv")


@pytest.mark.parametrize("garble", ["number", "header", "generator", "fields", "empty", "falling"])
def test_garbled_table_fails(tmp_path, garble):
    path = write_table(tmp_path / "t.csv", simple_curves(), generator=garble != "generator",
                       header=characterise.COLUMNS[:-1] + ("gds",) if garble == "header" else characterise.COLUMNS)
    text = path.read_text()
    if garble == "number":
        text = text.replace("0.7,", "0.7x,", 1)
    elif garble == "fields":
        text = text.replace(",0.05\n", "\n", 1)
    elif garble == "empty":
        text = "\n".join(text.splitlines()[:2]) + "\n"
    elif garble == "falling":
        text = text.replace("1,0.3,0.9,0.2,12.0", "1,0.3,0.9,0.0001,12.0", 1)
    path.write_text(text)
    with pytest.raises(characterise.TableError):
        characterise.Table(path)


def test_garbled_sweep_fails(tmp_path):
    item = characterise.device("sky130A", "nfet_g5v0d10v5")
    with pytest.raises(characterise.TableError, match="no sweep"):
        characterise.read_sweep(tmp_path / "absent.dat", item)
    (tmp_path / "short.dat").write_text("v-sweep i(vd0)\n0.05 1e-12\n")
    with pytest.raises(characterise.TableError, match="points"):
        characterise.read_sweep(tmp_path / "short.dat", item)


def test_threshold_outside_the_sweep_fails():
    with pytest.raises(characterise.TableError, match="does not cross"):
        characterise.constant_current_threshold([0.1, 0.2, 0.3], [1e-12, 1e-11, 1e-10], 1e-7)


def test_constant_current_threshold_by_hand():
    # one decade from 10 nA to 100 nA over 100 mV puts 31.6 nA half way
    found = characterise.constant_current_threshold([0.4, 0.5, 0.6], [1e-9, 1e-8, 1e-7], 10 ** -7.5)
    assert found == pytest.approx(0.55)


def test_mismatch_entry_is_read_and_checked(tmp_path):
    folder = tmp_path / "sky130A"
    folder.mkdir()
    header = f"# {characterise.GENERATOR}\ndevice,w_um,l_um,samples,seed,sigma_vt_mv,a_vt_mv_um\n"
    (folder / "mismatch.csv").write_text(header + "nfet_g5v0d10v5,2,2,800,11,4.1,8.2\n")
    assert characterise.mismatch("sky130A", "nfet_g5v0d10v5", tmp_path) == pytest.approx(8.2e-3)
    with pytest.raises(characterise.TableError, match="no entry"):
        characterise.mismatch("sky130A", "pfet_g5v0d10v5", tmp_path)
    (folder / "mismatch.csv").write_text(header + "nfet_g5v0d10v5,2,2,800,11,4.1,lots\n")
    with pytest.raises(characterise.TableError, match="garbled"):
        characterise.mismatch("sky130A", "nfet_g5v0d10v5", tmp_path)


def test_wrong_kit_has_no_tables():
    with pytest.raises(kits.UnknownKit):
        characterise.devices("nokit")


def test_unknown_device_fails():
    with pytest.raises(characterise.TableError, match="no characterised device"):
        characterise.device("sky130A", "nfet_01v8")
