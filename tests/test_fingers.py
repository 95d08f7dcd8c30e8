import pytest

from kelbiq import fingers

HEAD = "* test cell\n.subckt cell a b g vdd vss\n"
PAIR = (
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5\n"
    "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4 as=0.5 ps=3 w=2 l=0.5\n"
)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(fields):
    return dict((key, float(value)) for key, _, value in (field.partition("=") for field in fields[6:]))


def test_two_fingers_drawn_either_way_become_one_device():
    text, finger_count, device_count = fingers.merge(HEAD + PAIR + ".ends\n")
    assert (finger_count, device_count) == (2, 1)
    [device] = devices(text)
    assert device[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    size = sizes(device)
    assert size["w"] == 4 and size["l"] == 0.5 and size["nf"] == 2
    # X1 is drawn with a and b exchanged, so its source side counts as drain
    assert size["ad"] == pytest.approx(0.5 + 0.5)
    assert size["as"] == pytest.approx(1 + 0.7)
    assert size["pd"] == pytest.approx(3 + 3)
    assert size["ps"] == pytest.approx(6 + 4)


def test_fingers_on_other_nets_or_sizes_stay_apart():
    other_gate = "X2 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5\n"
    other_length = "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=1\n"
    other_model = "X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5\n"
    text, finger_count, device_count = fingers.merge(HEAD + PAIR + other_gate + other_length + other_model + ".ends\n")
    assert (finger_count, device_count) == (5, 4)
    assert sorted(sizes(device)["nf"] for device in devices(text)) == [1, 1, 1, 2]


def test_capacitors_and_plates_are_kept():
    extra = "X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85\nCw0 a b 1.5e-15\n"
    text, _, _ = fingers.merge(HEAD + PAIR + extra + ".ends\n")
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("body", [
    PAIR,                                                            # no .ends
    PAIR + "R0 a b 10\n.ends\n",                                     # an element it does not know
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n.ends\n",       # no junction sizes
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5 nf=2\n.ends\n",
    "Cw0 a b 1e-15\n.ends\n",                                        # no transistor
])
def test_garbled_netlists_fail(body):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(HEAD + body)


def test_command_fails_on_missing_file(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
