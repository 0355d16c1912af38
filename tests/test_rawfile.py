"""Raw file reader tests."""

import numpy as np
import pytest

from escalo import rawfile, sine
from escalo.rawfile import RawFileError

RESISTANCE = 1e3
CORNER_HZ = 1 / (2 * np.pi * 1e3 * 159.155e-9)
NAN_BYTES = b"\xff" * 8


def test_transient_binary_and_ascii_agree(spice_raw):
    binary = rawfile.read(spice_raw / "rc_sine_binary.raw")
    ascii = rawfile.read(spice_raw / "rc_sine_ascii.raw")
    assert binary.names == ascii.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert not binary.is_complex
    assert len(binary) == len(ascii) > 1000
    np.testing.assert_allclose(binary.data, ascii.data, rtol=1e-13, atol=1e-18)


def test_transient_values(spice_raw):
    plot = rawfile.read(spice_raw / "rc_sine_binary.raw")
    time = plot.scale
    assert plot.plotname == "Transient Analysis"
    assert time[0] == 0 and time[-1] == pytest.approx(3e-3, rel=1e-9, abs=0)
    assert np.all(np.diff(time) > 0)

    # check the source and Ohm's law through the resistor
    np.testing.assert_allclose(plot["v(in)"], np.sin(2 * np.pi * 1e3 * time), atol=1e-9)
    np.testing.assert_allclose(plot["i(vin)"], -(plot["v(in)"] - plot["v(out)"]) / RESISTANCE, atol=1e-15)


def test_lookup_ignores_case(spice_raw):
    plot = rawfile.read(spice_raw / "rc_sine_ascii.raw")
    np.testing.assert_array_equal(plot["V(OUT)"], plot["v(out)"])
    assert "I(VIN)" in plot
    with pytest.raises(KeyError):
        plot["v(missing)"]


def test_every_plot_is_read_and_the_last_returned(spice_raw):
    for name in ("rc_sine_binary.raw", "rc_sine_ascii.raw"):
        plots = rawfile.read_all(spice_raw / name)
        assert [plot.plotname for plot in plots] == ["Operating Point", "Transient Analysis"]
        assert len(plots[0]) == 1
        assert rawfile.read(spice_raw / name).plotname == "Transient Analysis"


def test_rc_corner_from_ngspice(spice_raw):
    plot = rawfile.read(spice_raw / "rc_sine_binary.raw")
    fit_in = sine.fit(plot.scale, plot["v(in)"], 1e3, 2e-3, 1)
    fit_out = sine.fit(plot.scale, plot["v(out)"], 1e3, 2e-3, 1)
    assert 20 * np.log10(fit_out.amplitude / fit_in.amplitude) == pytest.approx(-3.0103, abs=2e-3)
    assert np.degrees(fit_out.phase - fit_in.phase) == pytest.approx(-45, abs=0.05)

    # 45 degrees of lag still counts as gain
    gain = sine.gain_db(plot.scale, plot["v(in)"], plot["v(out)"], 1e3, 2e-3, 1)
    assert gain == pytest.approx(-3.0103, abs=2e-3)


def test_ac_is_complex(spice_raw):
    binary = rawfile.read(spice_raw / "rc_ac_binary.raw")
    ascii = rawfile.read(spice_raw / "rc_ac_ascii.raw")
    assert binary.is_complex and ascii.is_complex
    assert binary.names == ["frequency", "v(in)", "v(out)"]
    np.testing.assert_allclose(binary.data, ascii.data, rtol=1e-13)

    frequency = binary.scale
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e5)
    expected = 1 / (1 + 1j * frequency / CORNER_HZ)
    np.testing.assert_allclose(binary["v(out)"] / binary["v(in)"], expected, rtol=1e-9)


def test_dc_sweep_may_run_downwards(spice_raw):
    plot = rawfile.read(spice_raw / "divider_dc.raw")
    assert plot.plotname == "DC transfer characteristic"
    np.testing.assert_allclose(plot.scale, np.linspace(1, -1, 9), atol=1e-12)
    np.testing.assert_allclose(plot["v(out)"], plot["v(in)"] / 2, atol=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(path)


def _data_offset(blob):
    return blob.rindex(b"Binary:\n") + len(b"Binary:\n")


def _replace_last(data, old, new):
    start = data.rindex(old)
    return data[:start] + new + data[start + len(old):]


def _set_nan(blob, value_index):
    start = _data_offset(blob) + 8 * value_index
    return blob[:start] + NAN_BYTES + blob[start + 8:]


def _invert_halfway(blob, count=64):
    """Invert count bytes (whole values) in the middle of the last plot's binary data."""
    start = _data_offset(blob)
    first = start + 8 * ((len(blob) - start) // 16 - count // 16)
    inverted = bytes(byte ^ 0xFF for byte in blob[first:first + count])
    return blob[:first] + inverted + blob[first + count:]


def _swap_values(blob, first, second):
    """Swap two 8-byte values of the last plot's binary data, counted from its start."""
    start = _data_offset(blob)
    values = [blob[start + 8 * index:start + 8 * index + 8] for index in (first, second)]
    for index, value in zip((first, second), values[::-1]):
        blob = blob[:start + 8 * index] + value + blob[start + 8 * index + 8:]
    return blob


def _count_points(data, change):
    text = data if isinstance(data, str) else data.decode("latin-1")
    points = int(text[text.rindex("No. Points:"):].split("\n")[0].split(":")[1])
    text = _replace_last(text, f"No. Points: {points}", f"No. Points: {points + change}")
    return text if isinstance(data, str) else text.encode("latin-1")


def _edit_values(text, offset, edit):
    lines = text.split("\n")
    number = len(lines) - 1 - lines[::-1].index("Values:") + offset
    lines[number : number + 2] = edit(lines[number], lines[number + 1])
    return "\n".join(lines)


# damage, expected reason
# What the reader still cannot see: garbled bytes that miss the scale and leave every value finite
# (an output of 15 V on a 1.8 V supply reads as a voltage, since the reader knows no supply), and
# garbled low-order bytes of the scale that keep it increasing. Only a bench's own limits or
# fits can catch those.
BINARY_DAMAGE = {
    "cut_last_bytes": (lambda blob: blob[:-3], "truncated"),
    "cut_in_half": (lambda blob: blob[: len(blob) // 2], "truncated"),
    "cut_after_header": (lambda blob: blob[: _data_offset(blob)], "truncated"),
    "bad_header_line": (
        lambda blob: _replace_last(blob, b"No. Points:", b"No. Pointz:"),
        "unknown header line",
    ),
    "header_line_without_colon": (
        lambda blob: _replace_last(blob, b"Flags: real", b"Flags real"),
        "unparsed header line",
    ),
    "unknown_flag": (
        lambda blob: _replace_last(blob, b"Flags: real", b"Flags: rea1"),
        "unparsed flags",
    ),
    "missing_plotname": (
        lambda blob: _replace_last(blob, b"Plotname: Transient Analysis\n", b""),
        "missing header line",
    ),
    "missing_variable_line": (
        lambda blob: _replace_last(blob, b"\t3\ti(vin)\tcurrent\n", b""),
        "expected variable 3",
    ),
    "one_more_variable": (
        lambda blob: _replace_last(blob, b"Variables: 4", b"Variables: 5"),
        "expected variable 4",
    ),
    "one_less_variable": (
        lambda blob: _replace_last(blob, b"Variables: 4", b"Variables: 3"),
        "expected Values: or Binary:",
    ),
    "unparsed_count": (
        lambda blob: _replace_last(blob, b"Variables: 4", b"Variables: four"),
        "unparsed count",
    ),
    "one_more_point": (lambda blob: _count_points(blob, 1), "truncated"),
    "one_less_point": (lambda blob: _count_points(blob, -1), "not another plot"),
    "nan_in_v_out": (lambda blob: _set_nan(blob, 4 * 100 + 2), r"non-finite value in 'v\(out\)' at point 100"),
    "nan_in_scale": (lambda blob: _set_nan(blob, 4 * 7), "non-finite value in 'time' at point 7"),
    # Inverted bytes leave every value finite and the file whole, and turn a time of a few ms into
    # minus several thousand seconds, so only the scale's order shows the damage.
    "inverted_64_bytes_halfway": (_invert_halfway, "time does not increase at point"),
    "bytes_after_data": (lambda blob: blob + b"\x00\x01\x02\x03", "4 bytes after plot 2"),
    "text_after_data": (lambda blob: blob + b"garbage\n", "not another plot"),
}

ASCII_DAMAGE = {
    "cut_last_lines": (lambda text: "\n".join(text.split("\n")[:-10]), "file ends"),
    "cut_mid_value": (lambda text: text[: text.rindex("e-") + 1], "unparsed value"),
    "bad_header_line": (
        lambda text: _replace_last(text, "No. Points:", "Number of points:"),
        "unknown header line",
    ),
    "one_more_point": (lambda text: _count_points(text, 1), "file ends"),
    "one_less_point": (lambda text: _count_points(text, -1), "not another plot"),
    "one_more_variable": (
        lambda text: _replace_last(text, "Variables: 4", "Variables: 5"),
        "expected variable 4",
    ),
    "nan_value": (
        lambda text: _edit_values(text, 7, lambda line, next: ["\tnan", next]),
        r"non-finite value in 'v\(in\)'",
    ),
    "garbled_value": (
        lambda text: _edit_values(text, 8, lambda line, next: [line.replace("e", "x"), next]),
        "unparsed value",
    ),
    "point_out_of_order": (
        lambda text: _edit_values(text, 6, lambda line, next: [line.replace(" 1\t", " 2\t"), next]),
        "expected point 1",
    ),
    "two_values_on_a_line": (
        lambda text: _edit_values(text, 7, lambda line, next: [line + next]),
        "unparsed value line",
    ),
    "text_after_data": (lambda text: text + "garbage\n", "not another plot"),
}


@pytest.mark.parametrize("damage", BINARY_DAMAGE)
def test_damaged_binary_transient(spice_raw, tmp_path, damage):
    blob = (spice_raw / "rc_sine_binary.raw").read_bytes()
    edit, reason = BINARY_DAMAGE[damage]
    damaged = edit(blob)
    assert damaged != blob
    path = tmp_path / "damaged.raw"
    path.write_bytes(damaged)
    with pytest.raises(RawFileError, match=reason):
        rawfile.read(path)


@pytest.mark.parametrize("damage", ASCII_DAMAGE)
def test_damaged_ascii_transient(spice_raw, tmp_path, damage):
    text = (spice_raw / "rc_sine_ascii.raw").read_text()
    edit, reason = ASCII_DAMAGE[damage]
    damaged = edit(text)
    assert damaged != text
    path = tmp_path / "damaged.raw"
    path.write_text(damaged)
    with pytest.raises(RawFileError, match=reason):
        rawfile.read(path)


def test_damaged_ac(spice_raw, tmp_path):
    blob = (spice_raw / "rc_ac_binary.raw").read_bytes()
    text = (spice_raw / "rc_ac_ascii.raw").read_text()
    half_complex = _edit_values(text, 3, lambda line, next: [line.split(",")[0], next])
    copies = {
        "cut.raw": (blob[:-8], "truncated"),
        "nan_imaginary.raw": (_set_nan(blob, 2 * (3 * 20 + 2) + 1), r"non-finite value in 'v\(out\)' at point 20"),
        "real_flag.raw": (blob.replace(b"Flags: complex", b"Flags: real"), "frequency does not increase"),
        "inverted_64_bytes.raw": (_invert_halfway(blob), r"non-finite value in 'v\(in\)' at point 20"),
        "frequencies_swapped.raw": (_swap_values(blob, 2 * 3 * 5, 2 * 3 * 6), "frequency does not increase at point 6"),
        "half_complex.raw": (half_complex.encode(), "unparsed value"),
    }

    # write each copy and expect it to be refused
    for name, (damaged, reason) in copies.items():
        (tmp_path / name).write_bytes(damaged)
        with pytest.raises(RawFileError, match=reason):
            rawfile.read(tmp_path / name)
