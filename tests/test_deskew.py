# -----------------------------------------------------------------------------
# test_deskew.py : deskew RTL composed against known spacings
# -----------------------------------------------------------------------------
import math
import subprocess

import pytest

from glostrobe import deskew

PERIOD = 1250.0
EIGHTH = PERIOD / 8
GAIN = 0.72

# 1.5 ps a code on both sides of 32
TABLE = {0: -48.0, 32: 0.0, 63: 46.5}
STEP = 1.5

# Reference cycles of a sweep that changes nothing, at the RTL's default settling counts:
# 64 on entry, 20 for each later window, and per pair two decision cycles and 16 for the swap,
# then one cycle to centre the codes: 349 for the first sweep and 305 for each later one.
FIRST_SWEEP_CYCLES = 64 + 7 * 20 + 8 * (2 + 16) + 1
SWEEP_CYCLES = 8 * (20 + 2 + 16) + 1


def one_long(extra, window=3):
    return [EIGHTH + extra if k == window else EIGHTH - extra / 7 for k in range(8)]


def errors(spacings):
    return [value - EIGHTH for value in spacings]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_equal_spacings_stay_at_32(tmp_path):
    result = deskew.compose([EIGHTH] * 8, PERIOD, TABLE, GAIN, 1.0, tmp_path)

    assert result.codes == [32] * 8
    assert result.done and not result.fail
    assert result.sweeps == 1
    assert result.cycles == FIRST_SWEEP_CYCLES
    assert [pair.window for pair in result.pairs] == list(range(8))
    assert all(pair.first != pair.second for pair in result.pairs)


def test_one_spacing_10_ps_long_ends_within_a_step(tmp_path):
    spacings = one_long(10.0)
    result = deskew.compose(spacings, PERIOD, TABLE, GAIN, 0.5, tmp_path)

    assert result.done and not result.fail
    assert result.codes != [32] * 8
    assert abs(result.spacings_ps[3] - EIGHTH) <= STEP
    assert max(abs(error) for error in errors(result.spacings_ps)) <= STEP + 0.5 / GAIN
    # window 2 reads short first and moves ph3 a code later, which takes a step off window 3
    assert [(pair.first, pair.second) for pair in result.pairs[2:4]] == [(0, 0), (1, 1)]
    assert math.isclose(result.pairs[3].error_ps, 10.0 - STEP, abs_tol=1e-4)


def test_phase_60_ps_off_fails(tmp_path):
    # ph3 needs 40 codes below the others, which a mean of 32 would put at code -3
    spacings = [EIGHTH] * 8
    spacings[2] += 60.0
    spacings[3] -= 60.0
    result = deskew.compose(spacings, PERIOD, TABLE, GAIN, 0.0, tmp_path)

    # the codes are left as the last step set them, one code from a range end
    assert result.fail and not result.done
    assert min(result.codes) <= 1
    assert result.sweeps < deskew.SWEEPS


def test_phase_50_ps_off_converges_before_the_limit(tmp_path):
    # ph3 needs 33 codes below the others, which puts it at code 3
    spacings = [EIGHTH] * 8
    spacings[2] += 50.0
    spacings[3] -= 50.0
    result = deskew.compose(spacings, PERIOD, TABLE, GAIN, 0.5, tmp_path)

    assert result.done and not result.fail
    assert result.sweeps < deskew.SWEEPS
    assert max(abs(error) for error in errors(result.spacings_ps)) <= STEP + 0.5 / GAIN


def test_offset_cancels_in_the_pair(tmp_path):
    spacings = one_long(9.0, window=5)
    plus = deskew.compose(spacings, PERIOD, TABLE, GAIN, 4.0, tmp_path / "plus")
    minus = deskew.compose(spacings, PERIOD, TABLE, GAIN, -4.0, tmp_path / "minus")

    assert plus.codes == minus.codes
    assert plus.done and minus.done
    assert max(abs(error) for error in errors(plus.spacings_ps)) <= 4.0 / GAIN + STEP
    inside = [pair for pair in plus.pairs if abs(pair.error_ps) < 4.0 / GAIN - 1e-6]
    assert inside and all(pair.first != pair.second for pair in inside)


def test_toggling_codes_end_at_the_sweep_limit(tmp_path):
    spacings = [EIGHTH + 0.7, EIGHTH - 0.7] * 4
    result = deskew.compose(spacings, PERIOD, TABLE, GAIN, 0.0, tmp_path)

    assert deskew.SWEEPS == 32
    assert result.done and not result.fail
    assert result.sweeps == 32
    assert result.cycles == FIRST_SWEEP_CYCLES + 31 * SWEEP_CYCLES
    assert max(abs(error) for error in errors(result.spacings_ps)) <= STEP


def test_start_codes_are_centred_first(tmp_path):
    result = deskew.compose([EIGHTH] * 8, PERIOD, TABLE, GAIN, 1.0, tmp_path, start_codes=[3] * 8)

    assert result.codes == [32] * 8 and result.done


def test_per_phase_table_equal_to_per_cell(tmp_path):
    spacings = one_long(6.0)
    cell = deskew.compose(spacings, PERIOD, TABLE, GAIN, 0.5, tmp_path / "cell")
    phases = {code: [value] * 8 for code, value in TABLE.items()}
    each = deskew.compose(spacings, PERIOD, phases, GAIN, 0.5, tmp_path / "each")

    assert cell.codes == each.codes and cell.sweeps == each.sweeps


def test_settling_counts_set_the_sweep_length(tmp_path):
    result = deskew.compose([EIGHTH] * 8, PERIOD, TABLE, GAIN, 1.0, tmp_path, settle=5, entry_settle=5,
                            chop_settle=1)

    assert result.cycles == 5 + 7 * 5 + 8 * (2 + 1) + 1


def test_spacings_at_a_code():
    codes = [32] * 8
    codes[1] = 33
    moved = deskew.spacings_at([EIGHTH] * 8, TABLE, codes)

    assert moved[0] == pytest.approx(EIGHTH + STEP)
    assert moved[1] == pytest.approx(EIGHTH - STEP)
    assert moved[2:] == pytest.approx([EIGHTH] * 6)


def test_delay_between_table_codes():
    table = deskew.trim_table({0: -20.0, 32: 0.0, 63: 31.0})

    assert deskew.delay_at(table, 0, 8) == pytest.approx(-15.0)
    assert deskew.delay_at(table, 0, 16) == pytest.approx(-10.0)
    assert deskew.delay_at(table, 7, 63) == pytest.approx(31.0)
    assert deskew.delay_at(table, 7, 37) == pytest.approx(5.0)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("spacings, period", [
    ([EIGHTH] * 7, PERIOD),
    ([EIGHTH] * 7 + [EIGHTH + 5.0], PERIOD),
    ([EIGHTH] * 7 + [float("nan")], PERIOD),
    ([EIGHTH] * 7 + ["long"], PERIOD),
    ([EIGHTH] * 8, 0.0),
    ([2 * EIGHTH] + [0.0] + [EIGHTH] * 6, PERIOD),
    (None, PERIOD),
])
def test_garbled_spacings_fail(tmp_path, spacings, period):
    with pytest.raises(deskew.DeskewError):
        deskew.compose(spacings, period, TABLE, GAIN, 0.0, tmp_path)


@pytest.mark.parametrize("table", [
    {0: -48.0, 32: 0.0},
    {0: -48.0, 32: 0.0, 63: -1.0},
    {0: -48.0, 32: 0.0, 63: [46.5] * 7},
    {0: -48.0, 32: float("inf"), 63: 46.5},
    {0: -24.0, 16: 0.0, 31: 22.5},
    [-48.0, 0.0, 46.5],
])
def test_garbled_trim_table_fails(tmp_path, table):
    with pytest.raises(deskew.DeskewError):
        deskew.compose([EIGHTH] * 8, PERIOD, table, GAIN, 0.0, tmp_path)


@pytest.mark.parametrize("options", [
    {"start_codes": [32] * 7},
    {"start_codes": [64] + [32] * 7},
    {"start_codes": [-1] + [32] * 7},
    {"start_codes": [32.0] * 8},
    {"settle": 0},
])
def test_garbled_codes_and_counts_fail(tmp_path, options):
    with pytest.raises(deskew.DeskewError):
        deskew.compose([EIGHTH] * 8, PERIOD, TABLE, GAIN, 0.0, tmp_path, **options)


@pytest.mark.parametrize("gain, offset", [(0.0, 0.0), (-0.72, 0.0), (GAIN, float("nan")), ("high", 0.0)])
def test_garbled_gain_or_offset_fails(tmp_path, gain, offset):
    with pytest.raises(deskew.DeskewError):
        deskew.compose([EIGHTH] * 8, PERIOD, TABLE, gain, offset, tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "pair 0 0 1 1 2.0\ncodes 16 16 16 16 16 16 16 16\n",
    "codes 16 16 16 16 16 16 16\nend done 1 fail 0 sweeps 1 cycles 253\n",
    "pair 0 x 1 1 2.0\ncodes 16 16 16 16 16 16 16 16\nend done 1 fail 0 sweeps 1 cycles 253\n",
    "error no figures.txt\n",
])
def test_garbled_testbench_output_fails(text):
    with pytest.raises(deskew.DeskewError):
        deskew.parse(text)


def test_testbench_output_read():
    result = deskew.parse("pair 0 3 1 0 -1.250000\ncodes 16 17 16 16 16 16 16 15\n"
                          "end done 1 fail 0 sweeps 2 cycles 462\n")

    assert result.codes == [16, 17, 16, 16, 16, 16, 16, 15]
    assert (result.done, result.fail, result.sweeps, result.cycles) == (True, False, 2, 462)
    assert result.pairs == [deskew.Pair(0, 3, 1, 0, -1.25)]


# -----------------------------------------------------------------------------
# Wrapper under d_cosim
# -----------------------------------------------------------------------------
def test_cosim_wrapper_takes_one_pair_in_ngspice(tmp_path):
    """The wrapper at 5 cycles of settling and 4 after the swap under ngspice's d_cosim, cmp held
    low: the pair disagrees, so window 0's decisions fall 5.5 and 10.5 cycles after the start edge
    and ph1's code stays at 32, bit 5 alone high."""
    sources = [deskew.ROOT / "benches/cosim/deskew_cosim.sv", deskew.ROOT / "rtl/deskew.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-s", "deskew_cosim", "-P", "deskew_cosim.SETTLE=5",
                            "-P", "deskew_cosim.CHOP_SETTLE=4", "-o", "deskew", *map(str, sources)],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    # clk, rst_n, start, cmp by time in ns
    events = {0: [0, 0, 0, 0], 35: [0, 1, 0, 0]}
    for edge in range(10, 400, 20):
        start = int(65 <= edge < 85)
        events[edge] = [1, int(edge > 35), start, 0]
        events[edge + 10] = [0, int(edge + 10 > 35), start, 0]
    events[65] = [0, 1, 1, 0]
    lines = [f"{when}e-9 " + " ".join(f"{level}s" for level in events[when]) for when in sorted(events)]
    (tmp_path / "logic_in.txt").write_text("\n".join(lines) + "\n")

    outputs = [f"o{bit}" for bit in reversed(range(14))] + [f"h{bit}" for bit in reversed(range(24))] \
        + [f"l{bit}" for bit in reversed(range(24))]
    deck = f"""deskew wrapper under d_cosim
asource [clk rst_n start cmp] source
alogic [clk rst_n start cmp] [{' '.join(outputs)}] logic
abridge [o13 o12 o2 l6 l11 l5] [skew_en chop cmp_clk code1_0 code1_5 code0_5] bridge
rskew skew_en 0 1k
rchop chop 0 1k
rclock cmp_clk 0 1k
rcode code1_0 0 1k
rtop code1_5 0 1k
rtop0 code0_5 0 1k
.model source d_source (input_file="logic_in.txt")
.model logic  d_cosim simulation="ivlng" sim_args=["deskew"] delay=10p
.model bridge dac_bridge (out_low=0 out_high=1 t_rise=10p t_fall=10p)
.control
tran 0.1n 400n 0 0.5n
wrdata wrapper.txt v(skew_en) v(chop) v(cmp_clk) v(code1_0) v(code1_5) v(code0_5)
quit
.endc
.end
"""
    (tmp_path / "wrapper.cir").write_text(deck)
    ran = subprocess.run(["ngspice", "-b", "wrapper.cir"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert ran.returncode == 0, ran.stdout[-400:]

    rows = [list(map(float, line.split())) for line in (tmp_path / "wrapper.txt").read_text().splitlines()]

    def rises(column):
        return [round(rows[i][0] * 1e9) for i in range(1, len(rows))
                if rows[i - 1][column] < 0.5 <= rows[i][column]]

    start_edge = 70
    assert rises(1) == [start_edge]
    assert rises(5)[:2] == [start_edge + 110, start_edge + 210]
    assert rises(3)[:1] == [start_edge + 120]
    assert rises(7) == []
    assert rows[-1][9] > 0.5 and rows[-1][11] > 0.5
