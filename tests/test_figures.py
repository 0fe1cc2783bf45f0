"""Figure lines as benches and ngspice print them."""

from binmod_meas.figures import figures


def test_print_and_echo_lines():
    text = "\n".join([
        "offset_mv = 9.8844000000e-01",
        "noise_uv = 105.14 (uV rms a decision, a .noise estimate)",
        "  g0 = -1.5e-06",
        "sweep_error_pct = .0830",
    ])
    assert figures(text) == [("offset_mv", "9.8844000000e-01"), ("noise_uv", "105.14"),
                             ("g0", "-1.5e-06"), ("sweep_error_pct", ".0830")]


def test_other_lines_are_not_figures():
    text = "\n".join([
        "delay = 2.3ns",
        "Error: measure tbs_one when(WHEN) : out of interval",
        "tclk_one            =  1.350500e-06 extra",
        "x = nan",
        "1x = 2",
        "meas tran tq when v(q)=0.6 rise=1",
    ])
    assert figures(text) == [("tclk_one", "1.350500e-06")]


def test_repeated_names_keep_their_order():
    assert figures("a = 1\nb = 2\na = 3") == [("a", "1"), ("b", "2"), ("a", "3")]
