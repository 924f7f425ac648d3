import pytest

from slotdriver import calibrate, dccmc, sensor, trim

NETLIST = """* two cells
.subckt mux2cml AP AN BP BN CK CKB YP YN NBIAS VDD VSS
XRP VDD YP VSS rppd w=2u l=4u b=0 m=1
XAP YN AP SA VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XSA SA CK TAIL VSS sg13_lv_nmos w=20u l=0.25u ng=4 m=1
XSB SB CKB TAIL VSS sg13_lv_nmos
+ w=20u l=0.25u ng=4 m=1
.ends
.subckt clkbuf CKP CKN DACP DACN CK CKB NBIAS VDD VSS
XR2P VDD CK VSS rppd w=8u l=7u b=0 m=1
XR2N VDD CKB VSS rppd w=8u l=7u b=0 m=1
XC1P DACP VDD cap_cmim w=7u l=7u
XSA S CKP T VSS sg13_lv_nmos w=4u l=0.13u m=1
XMUX A B C D CK CKB Y Z NB VDD VSS mux2cml
.ends
XTOP A 0 rhigh w=1u l=14u b=0 m=1
"""


def lines_of(text):
    return {line.split()[0]: line for line in dccmc._logical_lines(text) if line.startswith("X")}


def cell_lines(text, cell):
    inside, found = False, {}
    for line in dccmc._logical_lines(text):
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1] == cell
        elif words and words[0] == ".ends":
            inside = False
        elif inside and words:
            found[words[0]] = line
    return found


def test_select_pairs_keep_their_mismatch():
    text = dccmc.restrict(NETLIST, dccmc.SPLITS["select"])
    mux = cell_lines(text, "mux2cml")
    assert "mm_ok" not in mux["XSA"] and "mm_ok" not in mux["XSB"]
    assert mux["XRP"].endswith("mm_ok=0") and mux["XAP"].endswith("mm_ok=0")
    buffer = cell_lines(text, "clkbuf")
    # a device of the same name in another cell loses its mismatch
    assert buffer["XSA"].endswith("mm_ok=0")
    assert all(buffer[name].endswith("mm_ok=0") for name in ("XR2P", "XR2N", "XC1P"))
    assert "mm_ok" not in buffer["XMUX"]
    assert lines_of(text)["XTOP"].endswith("mm_ok=0")


def test_loads_keep_their_mismatch():
    text = dccmc.restrict(NETLIST, dccmc.SPLITS["loads"])
    buffer = cell_lines(text, "clkbuf")
    assert "mm_ok" not in buffer["XR2P"] and "mm_ok" not in buffer["XR2N"]
    assert cell_lines(text, "mux2cml")["XSA"].endswith("mm_ok=0")


def test_restrict_names_a_missing_device():
    with pytest.raises(ValueError, match="(?i)xr9p"):
        dccmc.restrict(NETLIST, {"clkbuf": {"XR2P", "XR9P"}})
    with pytest.raises(ValueError):
        dccmc.restrict(NETLIST, {"nocell": {"XSA"}})


def test_forced_load_scales_one_resistor():
    text = dccmc.forced_load(NETLIST, 1.0)
    buffer = cell_lines(text, "clkbuf")
    assert "m=0.990099" in buffer["XR2P"]
    assert buffer["XR2N"].endswith("m=1")
    assert cell_lines(text, "mux2cml")["XRP"].endswith("m=1")
    lower = dccmc.forced_load(NETLIST, -1.0)
    assert "m=1.01010" in cell_lines(lower, "clkbuf")["XR2P"]


def test_forced_load_needs_the_device_once():
    with pytest.raises(ValueError):
        dccmc.forced_load(NETLIST.replace("XR2P", "XR3P"))
    with pytest.raises(ValueError):
        dccmc.forced_load(NETLIST.replace("XR2N", "XR2P"))
    with pytest.raises(ValueError, match="m="):
        dccmc.forced_load(NETLIST.replace("w=8u l=7u b=0 m=1\nXR2N", "w=8u l=7u b=0\nXR2N"))


def test_nulls_of_both_columns():
    rows = [(60, 12.0, 4.0), (64, 2.0, -4.0), (68, -8.0, -12.0)]
    evenodd, vdiff = dccmc.nulls(rows)
    assert evenodd == pytest.approx(64.8)
    assert vdiff == pytest.approx(62.0)


def test_near_spans_both_nulls_in_either_order():
    assert dccmc.near((64.8, 62.0)) == list(range(60, 68))
    assert dccmc.near((62.0, 64.8)) == list(range(60, 68))
    assert dccmc.near((0.4, 1.0)) == [0, 1, 2, 3]
    assert dccmc.near((254.5, 250.2)) == list(range(248, 256))


def law(code):
    """Even/odd falling 2.5 ps a code through zero at code 66, and a sensor reading 0.8 mV a ps plus 1.6 mV."""
    evenodd = 2.5 * (66 - code)
    return code, evenodd, 0.8 * evenodd + 1.6


def fake_sample(monkeypatch, tmp_path, found_code):
    """dccmc.sample on the straight law, the search ending at found_code; returns its figures and runs."""
    asked, steps = [], []

    def code_table(header, netlist, folder, duty, codes, max_step=trim.MAX_STEP):
        assert duty == 0.42
        asked.append(list(codes))
        steps.append(max_step)
        if len(asked) == 3:
            # the found code, held for every slot
            return [(code, -3.0 + index, 0.0) for index, code in enumerate(codes)]
        return [law(code) for code in codes]

    monkeypatch.setattr(trim, "code_table", code_table)
    monkeypatch.setattr(sensor, "measure", lambda *_: {"offset_mv": 4.0, "tau1_ns": 20.0, "tau2_ns": 6.5})
    seen = {}

    def search(folder, table, parameters, offset_mv, **_):
        seen.update(parameters, table=table)
        return calibrate.Result(code=found_code, cycles=1400, done=True, fail=False, evenodd_ps=-2.5, low=72,
                                high=62)

    monkeypatch.setattr(calibrate, "run", search)
    return dccmc.sample("* header", "* netlist", tmp_path), asked, steps, seen


def test_sample_takes_each_figure_from_its_run(monkeypatch, tmp_path):
    values, asked, steps, seen = fake_sample(monkeypatch, tmp_path, 67)

    assert asked[0] == dccmc.COARSE
    assert asked[1] == list(range(64, 70))
    # the fine run holds code 67, so no third transient runs and its row is the trimmed figure
    assert len(asked) == 2
    assert steps == [trim.COARSE_STEP, trim.COARSE_STEP]
    assert values["untrimmed"] == pytest.approx(law(128)[1])
    assert values["trimmed"] == pytest.approx(law(67)[1])
    assert values["trimmed_from_fine"] == 1
    assert values["code"] == 67
    assert (values["low"], values["high"], values["spread"]) == (72, 62, 10)
    assert values["offset_mv"] == 4.0
    assert values["zero_mv"] == pytest.approx(1.6)
    assert seen["gain_mv_per_ps"] == pytest.approx(0.8)
    assert seen["offset_mv"] == 4.0
    assert [row[0] for row in seen["table"]] == sorted(row[0] for row in seen["table"])
    # the sensor reads zero at even/odd -2 ps, 0.8 codes above the even/odd null
    assert values["null_code"] == pytest.approx(66.8)
    assert values["null_evenodd_ps"] == pytest.approx(-2.0)


def test_a_code_outside_the_fine_run_gets_its_own_transient(monkeypatch, tmp_path):
    values, asked, steps, _ = fake_sample(monkeypatch, tmp_path, 72)
    assert asked[2] == [72] * dccmc.FINAL_SLOTS
    assert steps == [trim.COARSE_STEP, trim.COARSE_STEP, trim.MAX_STEP]
    assert values["trimmed"] == pytest.approx(-3.0 + (dccmc.FINAL_SLOTS - 1) / 2)
    assert values["trimmed_from_fine"] == 0


def test_failed_search_is_no_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "code_table", lambda h, n, f, d, codes, *_: [law(code) for code in codes])
    monkeypatch.setattr(sensor, "measure", lambda *_: {"offset_mv": 0.0, "tau1_ns": 20.0, "tau2_ns": 6.5})
    monkeypatch.setattr(calibrate, "run",
                        lambda *_, **__: calibrate.Result(27, 4097, False, True, 0.0, low=4, high=50))
    with pytest.raises(RuntimeError, match="DCC_FAIL at code 27 .*low code 4, CHOP-high code 50"):
        dccmc.sample("* header", "* netlist", tmp_path)


@pytest.mark.parametrize("low, high", [(-1, 62), (72, -1)])
def test_done_search_without_both_codes_is_no_figure(monkeypatch, tmp_path, low, high):
    monkeypatch.setattr(trim, "code_table", lambda h, n, f, d, codes, *_: [law(code) for code in codes])
    monkeypatch.setattr(sensor, "measure", lambda *_: {"offset_mv": 0.0, "tau1_ns": 20.0, "tau2_ns": 6.5})
    monkeypatch.setattr(calibrate, "run",
                        lambda *_, **__: calibrate.Result(67, 1400, True, False, 0.0, low=low, high=high))
    with pytest.raises(RuntimeError, match="each chop state"):
        dccmc.sample("* header", "* netlist", tmp_path)


def test_printed_sample_holds_both_codes_and_their_spread(monkeypatch, tmp_path, capsys):
    values = {"trimmed": -3.0, "untrimmed": -150.0, "code": 67, "low": 62, "high": 72, "spread": 10,
              "cycles": 1464, "offset_mv": -17.6}
    monkeypatch.setattr(dccmc, "sample", lambda *_: dict(values))
    assert dccmc.main(["--corner", "fast", "--seed", "11", "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["seed"] == "11"
    assert printed["evenodd_trimmed_ps"] == "3.000"
    assert (printed["low"], printed["high"], printed["spread"]) == ("62", "72", "10")
    assert printed["offset_mv"] == "-17.6"


def test_extracted_needs_a_single_hand_run():
    for arguments in (["--extracted", "x.spice"], ["--corner", "fast", "--extracted", "x.spice", "--study", "2"],
                      ["--corner", "fast", "--extracted", "x.spice", "--netlist", "y.spice"]):
        with pytest.raises(SystemExit):
            dccmc.main(arguments)


def test_missing_extracted_netlist_fails(tmp_path):
    assert dccmc.main(["--corner", "fast", "--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_no_inputs_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert dccmc.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert dccmc.main(["--corner", "nokit"]) == 1


def test_spread_of_known_values():
    mean, sigma = dccmc.spread([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)
    assert dccmc.spread([-4.0]) == (-4.0, 0.0)


def test_failed_run_of_a_study_raises(tmp_path):
    with pytest.raises(RuntimeError, match="nokit"):
        dccmc.one_run(["--corner", "nokit"], tmp_path / "run")


def test_hand_options_need_a_corner():
    with pytest.raises(SystemExit):
        dccmc.main(["--seed", "3"])
