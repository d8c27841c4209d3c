"""Wiring capacitance reader tests"""

import pytest

from conftest import single_line, stops
from lutra import wiring

FF = wiring.FEMTO


def fails(call):
    return stops(wiring.WiringError, call)


def made(couplings, cell="lutra_buf_x1", ports=("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE")):
    """Build a reader result from couplings given in fF."""
    nets = set(ports) | {net for pair in couplings for net in pair}
    return wiring.Wiring(cell, ports, nets, {pair: value * FF for pair, value in couplings.items()})


# hand sums
def test_hand_computed_figures(cases):
    print("check: totals, to ground, P-to-N and effective of every buffer net match the hand sums")
    result = wiring.read(cases / "wiring_buffer.spice")
    expected = {"A": (3.5, 2.5, 1.0, 4.5), "A_N": (3.5, 2.5, 1.0, 4.5),
                "Y": (8.0, 5.0, 3.0, 11.0), "Y_N": (5.75, 2.75, 3.0, 8.75)}
    assert result.cell == "lutra_buf_x1"
    assert result.signal_nets == ["A", "A_N", "Y", "Y_N"]
    for net, (total, ground, p_to_n, effective) in expected.items():
        figures = result.figures(net)
        print(f"  {net}: {figures['total'] / FF:.2f} {figures['ground'] / FF:.2f} "
              f"{figures['p_to_n'] / FF:.2f} {figures['effective'] / FF:.2f} fF")
        assert figures["total"] == pytest.approx(total * FF)
        assert figures["ground"] == pytest.approx(ground * FF)
        assert figures["p_to_n"] == pytest.approx(p_to_n * FF)
        assert figures["effective"] == pytest.approx(effective * FF)


def test_hand_computed_output_load(cases):
    print("check: Y plus the next A is 7.5 fF to ground + 2 x 4 fF = 15.5 fF, and Y_N with A_N is 13.25 fF")
    load = wiring.output_load(wiring.read(cases / "wiring_buffer.spice"))
    assert (load["output"], load["input"]) == ("Y", "A")
    assert load["ground"] == pytest.approx(7.5 * FF)
    assert load["p_to_n"] == pytest.approx(4.0 * FF)
    assert load["effective"] == pytest.approx(15.5 * FF)
    other = [pair for pair in load["polarities"] if pair["output"] == "Y_N"]
    assert other[0]["effective"] == pytest.approx(13.25 * FF)


def test_case_and_continuation(cases):
    print("check: y_n and vcc merge into the ports Y_N and VCC, and a + line continues an instance")
    result = wiring.read(cases / "wiring_buffer.spice")
    assert result.coupling("Y_N", "VCC") == pytest.approx(0.25 * FF)
    assert result.name("y_n") == "Y_N"
    assert "nx=1" not in result.nets
    assert result.total("net_1") == pytest.approx(1.0 * FF)


def test_net_without_partner(cases):
    print("check: IREF has no partner, so its effective value is its total")
    result = wiring.read(cases / "wiring_bias.spice")
    assert result.signal_nets == ["IREF"]
    assert result.partner("IREF") is None
    assert result.effective("IREF") == pytest.approx(2.5 * FF)


# largest picks
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_in_both_orders(values):
    print(f"check: largest of {values} is 2.0 whichever comes first")
    assert wiring.largest(list(values), key=lambda value: value) == 2.0


def test_largest_of_nothing_fails():
    print("check: largest of an empty list stops")
    fails(lambda: wiring.largest([], key=lambda value: value))


@pytest.mark.parametrize("larger", ["Y", "Y_N"])
def test_output_load_picks_the_larger_polarity(larger):
    print(f"check: the output load names {larger} when its side carries 0.5 fF more to ground")
    true_side, other_side = (3.0, 2.5) if larger == "Y" else (2.5, 3.0)
    result = made({("Y", "VEE"): true_side, ("Y_N", "VEE"): other_side, ("Y", "Y_N"): 1.0,
                   ("A", "VEE"): 1.0, ("A_N", "VEE"): 1.0, ("A", "A_N"): 0.5})
    load = wiring.output_load(result)
    print(f"  picked {load['output']} with {load['input']}: {load['effective'] / FF:.2f} fF")
    assert load["output"] == larger
    assert load["input"] == ("A" if larger == "Y" else "A_N")
    assert load["effective"] == pytest.approx((3.0 + 1.0 + 2 * 1.5) * FF)


@pytest.mark.parametrize("larger", ["A", "A_N"])
def test_output_load_counts_the_next_input(larger):
    print(f"check: a heavier {larger} on the next slice decides the polarity")
    heavy, light = (2.0, 1.0) if larger == "A" else (1.0, 2.0)
    driver = made({("Y", "VEE"): 1.0, ("Y_N", "VEE"): 1.0, ("Y", "Y_N"): 1.0})
    receiver = made({("A", "VEE"): heavy, ("A_N", "VEE"): light, ("A", "A_N"): 1.0}, cell="lutra_buf_x2")
    load = wiring.output_load(driver, receiver)
    assert load["input"] == larger
    assert load["receiver"] == "lutra_buf_x2"
    assert load["effective"] == pytest.approx((1.0 + 2.0 + 2 * 2.0) * FF)


# stops
def test_missing_value_fails(cases):
    print("check: a capacitor line without a value stops and names the line")
    message = fails(lambda: wiring.read(cases / "wiring_no_value.spice"))
    assert "wiring_no_value.spice:4" in message


def test_unparsable_value_fails(cases):
    print("check: a capacitor value that is not a number stops")
    message = fails(lambda: wiring.read(cases / "wiring_bad_value.spice"))
    assert "3.0e-1x5" in message


def test_unknown_line_kind_fails(cases):
    print("check: a line kind the reader does not know (M) stops")
    message = fails(lambda: wiring.read(cases / "wiring_unknown_line.spice"))
    assert "unknown line kind 'M1'" in message


def test_negative_value_fails(tmp_path):
    print("check: a negative capacitance stops")
    path = tmp_path / "negative.spice"
    path.write_text(".subckt lutra_buf_x1 A A_N\nCw0 A A_N -1e-15\n.ends lutra_buf_x1\n")
    fails(lambda: wiring.read(path))


def test_missing_ends_fails(tmp_path):
    print("check: a netlist cut off before .ends stops")
    path = tmp_path / "cut.spice"
    path.write_text(".subckt lutra_buf_x1 A A_N\nCw0 A A_N 1e-15\n")
    fails(lambda: wiring.read(path))


def test_missing_file_fails(tmp_path):
    print("check: a netlist that does not exist stops")
    message = fails(lambda: wiring.read(tmp_path / "absent.spice"))
    assert "absent.spice" in message


def test_missing_net_fails(cases):
    print("check: a net that is not in the netlist stops and names it")
    result = wiring.read(cases / "wiring_buffer.spice")
    message = fails(lambda: result.total("CLK"))
    assert "CLK" in message
    fails(lambda: wiring.output_load(wiring.read(cases / "wiring_bias.spice")))


# command line
def test_cli_table(cases, capsys):
    print("check: the command line prints the four signal nets and the larger output load")
    assert wiring.main([str(cases / "wiring_buffer.spice")]) == 0
    out = capsys.readouterr().out
    print(out)
    for row in ("Y    Y_N      8.00", "Y_N  Y        5.75"):
        assert row in out
    assert "larger polarity Y with A" in out and "15.50 fF effective" in out


@pytest.mark.parametrize("argv", [["wiring_bad_value.spice"], ["absent.spice"], ["wiring_buffer.spice", "--net", "CLK"]])
def test_cli_errors(cases, capsys, argv):
    print(f"check: {' '.join(argv)} exits 2 with one error line")
    status = wiring.main([str(cases / argv[0]), *argv[1:]])
    error = capsys.readouterr().err
    print(f"  exit {status}, stderr: {error.strip()}")
    assert status == 2
    assert single_line(error) and error.startswith("error: ")
