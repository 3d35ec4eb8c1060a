"""The figures' number formats and the trim-length sentence (improx/figures.py)."""
import pytest

from improx.figures import _n, _sig, trim_readings, trim_sentence, write
from improx.fit import RecordError

# known searches as bench trim prints them: 5, 4 and 6 readings after the first sample
SEARCH = {
    "tt_cx_20p": "search: 64:+117.0mV 112:-466.5mV 88:-362.8mV 76:-121.3mV 70:-2.2mV 69:+17.8mV",
    "ss_cold_cx_20p": "search: 64:-368.0mV 32:+304.7mV 48:-6.9mV 40:+147.3mV 47:+9.1mV",
    "ff_hot_cx_20p": "search: 64:+511.1mV 112:-467.6mV 88:+97.8mV 100:-148.9mV 94:-24.9mV "
                     "92:+17.5mV 93:-4.2mV",
}


def make_run(root, search=SEARCH, extra_rows=0):
    spec = root / "improx" / "spec"
    for name, line in search.items():
        d = spec / "trim" / name
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"{line}\ncode = 70\noffset_ff = -10.189\n")
    rows = ["row,where,value,unit,netlist"]
    for name in search:
        corner, cx = name.rsplit("_cx_", 1)
        rows.append(f"offset_trimmed,{corner} cx={cx},1.0,fF,schematic")
    rows += [f"offset_trimmed,tt cx={17 + k}p,1.0,fF,schematic" for k in range(extra_rows)]
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return str(root)


def test_sig_known_answers():
    assert _sig(4.4524995901e-4) == "4.45 × 10⁻⁴"
    assert _sig(0.051240632567) == "0.0512"
    assert _sig(1.3518365316e-06) == "1.35 × 10⁻⁶"
    assert _sig(-5.5515998243e-06) == "−5.55 × 10⁻⁶"        # the sign kept
    assert _sig(68.04) == "68.0"
    assert _sig(0.852) == "0.852"
    assert _sig(0.09996) == "0.100"                          # rounds up into the next decade
    assert _sig(9.996e-4) == "0.00100"
    assert _sig(123456.0) == "1.23 × 10⁵"
    assert _sig(0.0) == "0"
    with pytest.raises(RecordError):
        _sig(float("nan"))


def test_fixed_decimals_never_print_zero_for_a_figure():
    assert _n(0.148, 3) == "0.148"
    assert _n(-50.117, 1) == "−50.1"
    assert _n(0.0, 3) == "0.000"                             # a true zero stays zero
    assert _n(5.55e-6, 3) == "5.6 × 10⁻⁶"                    # not 0.000
    assert _n(-4.4e-4, 3) == "−4.4 × 10⁻⁴"


def test_trim_sentence_from_logs(tmp_path):
    run = make_run(tmp_path)
    assert trim_readings(run) == {"tt_cx_20p": 5, "ss_cold_cx_20p": 4, "ff_hot_cx_20p": 6}
    assert trim_sentence(run) == ('In the three runs of bench `trim` in the run of "Figures", '
                                  'the search took 4 to 6 readings after the first sample.')


def test_trim_sentence_one_length(tmp_path):
    run = make_run(tmp_path, {"tt_cx_20p": SEARCH["tt_cx_20p"]})
    assert trim_sentence(run) == ('In the one run of bench `trim` in the run of "Figures", '
                                  'the search took 5 readings after the first sample.')


@pytest.mark.parametrize("bad", [
    "search: 64:+117.0mV 112:-466.5 88:-362.8mV",          # a reading without its unit
    "search: 64:+117.0mV 112:-466.5mV 112:-466.5mV",       # a code read twice
    "search: 70:+117.0mV 64:-466.5mV",                     # not from the nominal code
    "search: 64:+117.0mV 212:-466.5mV",                    # a code outside 0..159
    "search:",                                             # nothing read
    "code = 70",                                           # no search line
])
def test_trim_refuses_garbled_log(tmp_path, bad):
    run = make_run(tmp_path, dict(SEARCH, tt_cx_20p=bad))
    with pytest.raises(RecordError):
        trim_readings(run)


def test_trim_refuses_missing_runs(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        trim_readings(str(tmp_path))
    run = make_run(tmp_path / "a", extra_rows=1)             # a judged run without its log
    with pytest.raises(RecordError, match="runs of bench trim"):
        trim_readings(run)
    run = make_run(tmp_path / "b")
    (tmp_path / "b" / "improx" / "spec" / "trim" / "tt_cx_20p" / "command.log").unlink()
    with pytest.raises(RecordError, match="missing"):
        trim_readings(run)


def test_write_needs_its_markers(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("a\n<!-- trim-length:begin -->\nold\n<!-- trim-length:end -->\nb\n")
    write(str(doc), "new sentence", "trim-length")
    assert doc.read_text() == "a\n<!-- trim-length:begin -->\nnew sentence\n<!-- trim-length:end -->\nb\n"
    doc.write_text("no markers\n")
    with pytest.raises(RecordError):
        write(str(doc), "new sentence", "trim-length")
