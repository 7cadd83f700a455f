import pytest

from ilka import sizing

NAMES = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]


def table_of(levels_by_length):
    """Sweep steps that give ilka_dor8_dk_1 a length twice, and the AO21 ten times, ilka_dor8_ck_1's."""
    table = {}
    for length, levels in levels_by_length.items():
        for name in NAMES:
            table[step(length), name] = {cell: levels.get((cell, name), levels.get(cell, 0.5)) for cell in sizing.CELLS}
    return table


def step(length):
    return (length, round(2 * length, 6), round(10 * length, 6))


def steps(*lengths):
    return [step(length) for length in lengths]


@pytest.mark.parametrize("lengths", [[0.15, 0.2, 0.25], [0.25, 0.2, 0.15]])
def test_longest_keeper_that_meets_every_corner_in_either_order(lengths):
    table = table_of({
        0.15: {"ilka_dor8_dk_1": 0.40},
        0.2: {"ilka_dor8_dk_1": 0.36},
        0.25: {"ilka_dor8_dk_1": 0.34},
    })
    assert sizing.choose(table, steps(*lengths), NAMES)["ilka_dor8_dk_1"] == step(0.2)


def test_level_just_under_the_row_at_one_corner_rules_a_length_out():
    table = table_of({
        0.15: {"ilka_dor8_ck_1": 0.40},
        0.2: {"ilka_dor8_ck_1": 0.36, ("ilka_dor8_ck_1", "ss_100C_1v60"): 0.3499},
    })
    assert sizing.choose(table, steps(0.15, 0.2), NAMES)["ilka_dor8_ck_1"] == step(0.15)
    table[step(0.2), "ss_100C_1v60"]["ilka_dor8_ck_1"] = 0.35
    assert sizing.choose(table, steps(0.15, 0.2), NAMES)["ilka_dor8_ck_1"] == step(0.2)


def test_no_length_meets_the_row():
    table = table_of({0.15: {"ilka_dao21_dk_1": 0.30}})
    chosen = sizing.choose(table, steps(0.15), NAMES)
    assert chosen["ilka_dao21_dk_1"] is None
    assert "no length in the sweep meets" in sizing.report(table, steps(0.15), NAMES, chosen)


@pytest.mark.parametrize("level, verdict", [(0.35875, "within"), (0.35876, "beyond")])
def test_spare_at_the_binding_corner(level, verdict):
    table = table_of({0.2: {"ilka_dor8_dk_1": level}})
    chosen = sizing.choose(table, steps(0.2), NAMES)
    assert f"{verdict} the 2.5% allowed" in sizing.report(table, steps(0.2), NAMES, chosen).split("ilka_dor8_dk_1:")[1]
    stopped = [line for line in sizing.problems(table, steps(0.2), NAMES, chosen, 0.3) if line.startswith("ilka_dor8_dk_1:")]
    assert bool(stopped) == (verdict == "beyond")


def test_no_length_stops_the_sizing():
    table = table_of({0.15: {"ilka_dao21_dk_1": 0.30, "ilka_dor8_ck_1": 0.351, "ilka_dor8_dk_1": 0.351}})
    chosen = sizing.choose(table, steps(0.15), NAMES)
    assert sizing.problems(table, steps(0.15), NAMES, chosen, 0.3) == [
        "ilka_dao21_dk_1: no length in the sweep meets 0.35 VDD at every corner"]


def test_missing_fault_level_stops_the_sizing():
    table = table_of({0.15: {cell: 0.351 for cell in sizing.CELLS}})
    chosen = sizing.choose(table, steps(0.15), NAMES)
    assert sizing.problems(table, steps(0.15), NAMES, chosen, 0.3) == []
    assert sizing.problems(table, steps(0.15), NAMES, chosen, None) == [
        "ilka_dor8_dk_1: no hold level with the half-width outer keeper"]


@pytest.mark.parametrize("order", [(0.2, 0.25), (0.25, 0.2)])
def test_stopped_run_of_the_next_longer_keeper_stops_the_sizing(order):
    table = table_of({0.2: {cell: 0.351 for cell in sizing.CELLS}, 0.25: {cell: 0.34 for cell in sizing.CELLS}})
    table[step(0.25), "ss_100C_1v60"] = None
    chosen = sizing.choose(table, steps(*order), NAMES)
    assert chosen["ilka_dor8_ck_1"] == step(0.2)
    stopped = sizing.problems(table, steps(*order), NAMES, chosen, 0.3)
    assert len(stopped) == 3 and all("next longer keeper" in line for line in stopped)
    assert "stopped" in sizing.report(table, steps(*order), NAMES, chosen, 0.3)


def test_stopped_run_meets_nothing():
    table = table_of({0.2: {cell: 0.351 for cell in sizing.CELLS}, 0.25: {cell: 0.36 for cell in sizing.CELLS}})
    table[step(0.25), "tt_025C_1v80"] = None
    assert sizing.choose(table, steps(0.2, 0.25), NAMES)["ilka_dor8_dk_1"] == step(0.2)


@pytest.mark.parametrize("level, verdict", [(0.35 - 2 / 1024, "caught"), (0.35 - 1.99 / 1024, "a listed miss")])
def test_fault_two_bench_steps_under_the_row(level, verdict):
    table = table_of({0.2: {"ilka_dor8_dk_1": 0.352}})
    chosen = sizing.choose(table, steps(0.2), NAMES)
    line = [line for line in sizing.report(table, steps(0.2), NAMES, chosen, level).splitlines() if "fault" in line][0]
    assert line.endswith(f"{verdict} (2 steps needed)")


def test_half_width_outer_keeper_of_one_cell_only():
    netlist = "\n".join([
        ".subckt ilka_dao21_dk_1 A1 A2 B1 CLK VGND VNB VPB VPWR X",
        "xMK1 kmid clkbd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 mult=1",
        ".ends",
        ".subckt ilka_dor8_dk_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X",
        "xMK1 kmid clkbd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 nf=1 mult=1",
        "xMK2 dyn X kmid VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 mult=1",
        ".ends",
    ])
    changed = sizing.with_half_outer_keeper(netlist).splitlines()
    assert "w=0.42 l=0.5" in changed[1]
    assert "w=0.42 l=0.5" in changed[4]
    assert "w=0.84 l=0.15" in changed[5]


def test_netlist_without_the_faulted_keeper_fails():
    with pytest.raises(sizing.SizingError, match="0 outer keepers"):
        sizing.with_half_outer_keeper(".subckt ilka_dor8_dk_1 A0 X\nxMK2 dyn X kmid VPB m w=0.84 l=0.15\n.ends\n")


def test_only_the_keepers_change_length():
    netlist = "\n".join([
        "xMK1 kmid clkbd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 mult=1",
        "xMK2 dyn X kmid VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 mult=1",
        "xMP dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 mult=1",
    ])
    changed = sizing.with_keeper_length(netlist, 0.3).splitlines()
    assert "l=0.3 " in changed[0]
    assert "l=0.15 " in changed[1]
    assert "l=0.18 " in changed[2]


def test_each_cell_takes_its_own_keeper_length():
    netlist = "\n".join([
        ".subckt ilka_dor8_ck_1 A0 X",
        "xMK dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 mult=1",
        ".ends",
        ".subckt ilka_dao21_dk_1 A1 A2 B1 X",
        "xMK1 kmid clkbd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.15 nf=1 mult=1",
        ".ends",
        ".subckt ilka_dor8_dk_1 A0 X",
        "xMK1 kmid clkbd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.43 nf=1 mult=1",
        ".ends",
    ])
    changed = sizing.with_keeper_length(netlist, 0.3, {"ilka_dao21_dk_1": 1.2, "ilka_dor8_dk_1": 0.45}).splitlines()
    assert "l=0.3 " in changed[1] and "l=1.2 " in changed[4] and "l=0.45 " in changed[7]
    upper = netlist.replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS")
    changed = sizing.with_keeper_length(upper, 0.3, {"ilka_dao21_dk_1": 1.2, "ilka_dor8_dk_1": 0.45}).splitlines()
    assert "l=0.3 " in changed[1] and "l=1.2 " in changed[4] and "l=0.45 " in changed[7]
    assert "w=0.42 l=0.45" in sizing.with_half_outer_keeper("\n".join(changed)).splitlines()[7]


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_each_cell_chooses_along_its_own_length(first, second):
    table = {}
    for length, ao21 in ((first, 1.0), (second, 1.1)):
        for name in NAMES:
            table[(length, 0.4, ao21), name] = {"ilka_dor8_ck_1": 0.36 if length == 0.2 else 0.34,
                                                "ilka_dor8_dk_1": 0.36, "ilka_dao21_dk_1": 0.36}
    chosen = sizing.choose(table, [(first, 0.4, 1.0), (second, 0.4, 1.1)], NAMES)
    assert chosen["ilka_dor8_ck_1"][0] == 0.2
    assert chosen["ilka_dao21_dk_1"][2] == 1.1


def test_netlist_without_keepers_fails():
    with pytest.raises(sizing.SizingError, match="no keeper"):
        sizing.with_keeper_length("xMP dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18\n", 0.3)


def test_levels_by_cell():
    text = "\n".join(["rest_vdd = 1e-6", "ilka_dor8_ck_1", "level_vdd = 3.9e-01", "ilka_dor8_dk_1",
                      "level_vdd = 3.8e-01", "ilka_dao21_dk_1", "level_vdd = 5.1e-01"])
    assert sizing.levels(text, "run") == {"ilka_dor8_ck_1": 0.39, "ilka_dor8_dk_1": 0.38, "ilka_dao21_dk_1": 0.51}


@pytest.mark.parametrize("text", [
    "ilka_dor8_ck_1\nlevel_vdd = 0.39\nilka_dor8_dk_1\nlevel_vdd = 0.38\n",
    "level_vdd = 0.39\nilka_dor8_ck_1\nlevel_vdd = 0.39\n",
    "ilka_dor8_ck_1\nlevel_vdd = 0.39\nlevel_vdd = 0.40\n",
])
def test_missing_or_stray_levels_fail(text):
    with pytest.raises(sizing.SizingError):
        sizing.levels(text, "run")
