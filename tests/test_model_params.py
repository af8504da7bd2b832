# ==============================================================================
# test_model_params.py -- model parameters read off a typed-in operating point
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import model_bench  # noqa: E402
import model_params as mp  # noqa: E402

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# One device a role. M2a is drawn with drain and source swapped, as Magic
# extracts half of the fingers, and the CMFB's Cr reaches the output through a
# closed switch.
CIRCUIT = f"""model params case
.subckt ota_core vdd vss inp inn outp outn n1a n1b n2a n2b n3a n3b vbp vbpc vbn vbnc
xp1  n1a inp  tail tail {P}
xp2  n1b inn  tail tail {P}
xt   tail vbp vdd vdd {P}
xsa  n1a vbn  vss vss {N}
xsb  n1b vbn  vss vss {N}
xm2a n1a vbnc n2a vss {N}
xm2b n2b vbnc n1b vss {N}
xpa  n3a vbp  vdd vdd {P}
xpb  n3b vbp  vdd vdd {P}
xm3a n2a vbpc n3a vdd {P}
xm3b n2b vbpc n3b vdd {P}
xm5a outp n2a vdd vdd {P}
xm5b outn n2b vdd vdd {P}
xm6a mira n2b vdd vdd {P}
xm6b mirb n2a vdd vdd {P}
xm7a mira mira vss vss {N}
xm7b mirb mirb vss vss {N}
xm4a outp mira vss vss {N}
xm4b outn mirb vss vss {N}
xcaa n1a outp {MIM} w=1 l=1
xcab n1b outn {MIM} w=1 l=1
xcsa n3a outp {MIM} w=1 l=1
xcsb n3b outn {MIM} w=1 l=1
xc2a n2a vdd {MIM} w=1 l=1
xc2b n2b vdd {MIM} w=1 l=1
cwo  outp outn 1f
.ends
.subckt cmfb vdd vss outp outn n3a n3b phi2 cmc
xccp cmc outp {MIM} w=1 l=1
xccn cmc outn {MIM} w=1 l=1
xsw  crp phi2 outp vss {N}
xcr  crp cmc {MIM} w=1 l=1
xmc  pd cmc vss vss {N}
xmpd pd pd vdd vdd {P}
xmpa n3a pd vdd vdd {P}
xmpb n3b pd vdd vdd {P}
cwc  cmc vss 10f
.ends
.subckt macro vdd vss inp inn outp outn phi2
xcore vdd vss inp inn outp outn n1a n1b n2a n2b n3a n3b vbp vbpc vbn vbnc ota_core
xcm   vdd vss outp outn n3a n3b phi2 cmc cmfb
.ends
xdut vdd 0 inpin inn yp outn phi2 macro
vzp  yp outp dc 0
vnin inp inpin dc 0
xcipa inn outp {MIM} w=1 l=1
xcina inp outn {MIM} w=1 l=1
xcsp  inn sgn  {MIM} w=1 l=1
xcsn  inp sgp  {MIM} w=1 l=1
xclp  outp 0   {MIM} w=1 l=1
xcln  outn 0   {MIM} w=1 l=1
.end
"""

MIMS = {"xdut.xcore.xcaa": 1e-12, "xdut.xcore.xcab": 1e-12, "xdut.xcore.xcsa": 1.5e-12,
        "xdut.xcore.xcsb": 1.5e-12, "xdut.xcore.xc2a": 1.2e-12, "xdut.xcore.xc2b": 1.2e-12,
        "xdut.xcm.xccp": 0.1e-12, "xdut.xcm.xccn": 0.1e-12, "xdut.xcm.xcr": 0.05e-12,
        "xcipa": 2e-12, "xcina": 2e-12, "xcsp": 1e-12, "xcsn": 1e-12,
        "xclp": 1e-12, "xcln": 1e-12}

BASE = {"gm": 1e-4, "gmbs": 0.0, "gds": 1e-6, "id": 1e-5, "vds": 0.5, "vdsat": 0.1,
        "cdd": 0.0, "css": 0.0, "cgg": 0.0, "cgso": 0.0, "cgdo": 0.0, "capbd": 0.0,
        "capbs": 0.0}

DEVICES = {
    "xdut.xcore.xt": {"capbd": 50e-15},
    "xdut.xcore.xp1": {"gm": 270e-6, "id": 20e-6, "cgg": 30e-15, "gmbs": 81e-6},
    "xdut.xcore.xp2": {"gm": 270e-6, "id": 20e-6, "cgg": 30e-15, "gmbs": 81e-6},
    "xdut.xcore.xm2a": {"gm": 400e-6, "gmbs": 40e-6, "id": 35e-6, "vds": -0.5, "css": 2e-15, "cdd": 0.1e-15,
                        "capbd": 0.3e-15, "capbs": 0.7e-15, "gds": 5e-6},
    "xdut.xcore.xm2b": {"gm": 400e-6, "gmbs": 40e-6, "id": 35e-6, "css": 2e-15, "cdd": 0.1e-15,
                        "capbd": 0.7e-15, "capbs": 0.3e-15, "gds": 5e-6},
    "xdut.xcore.xm3a": {"gm": 500e-6, "gmbs": 50e-6, "gds": 4e-6, "vdsat": 0.12, "css": 5e-15},
    "xdut.xcore.xm3b": {"gm": 500e-6, "gmbs": 50e-6, "gds": 4e-6, "vdsat": 0.12, "css": 5e-15},
    "xdut.xcore.xm5a": {"gm": 300e-6, "id": 18e-6, "cgg": 40e-15},
    "xdut.xcore.xm5b": {"gm": 300e-6, "id": 18e-6, "cgg": 40e-15},
    "xdut.xcore.xm6a": {"gm": 40e-6},
    "xdut.xcore.xm6b": {"gm": 40e-6},
    "xdut.xcore.xm7a": {"gm": 40e-6, "cgg": 10e-15},
    "xdut.xcore.xm7b": {"gm": 40e-6, "cgg": 10e-15},
    "xdut.xcore.xm4a": {"gm": 80e-6, "id": 9e-6, "cgg": 20e-15},
    "xdut.xcore.xm4b": {"gm": 80e-6, "id": 9e-6, "cgg": 20e-15},
    "xdut.xcm.xsw": {"gm": 0.0, "gds": 1e-3},
    "xdut.xcm.xmc": {"gm": 50e-6},
    "xdut.xcm.xmpd": {"gm": 30e-6},
    "xdut.xcm.xmpa": {"gm": 30e-6},
    "xdut.xcm.xmpb": {"gm": 30e-6},
}

VOLTS = {"xdut.n1a": 0.3, "xdut.n1b": 0.3, "xdut.n2a": 0.8, "xdut.n2b": 0.8,
         "xdut.n3a": 1.5, "xdut.n3b": 1.5}


def operating_point(drop=None):
    circuit = mp.Circuit.read(CIRCUIT)
    values = {}
    for leaf in circuit.leaves:
        if mp.is_mos(leaf) and circuit.inside(leaf):
            op = dict(BASE, **DEVICES.get(leaf.path, {}))
            for quantity, value in op.items():
                values[mp.op_vector(leaf, quantity).lower()] = value
        elif leaf.model == MIM:
            values[mp.op_vector(leaf, "capacitance").lower()] = MIMS[leaf.path]
    for net, volts in VOLTS.items():
        values[f"v({net})"] = volts
    if drop:
        values.pop(drop)
    return circuit, values


def test_transconductances_and_currents():
    params = mp.extract(*operating_point())
    assert params["gm1"] == pytest.approx(270e-6)
    assert params["gm2"] == pytest.approx(440e-6)
    assert params["gm3"] == pytest.approx(550e-6)
    assert params["gm5"] == pytest.approx(300e-6)
    # mirrored: gm6 gm4 / gm7
    assert params["gm4"] == pytest.approx(80e-6)
    assert params["islew"] == pytest.approx(20e-6)
    assert params["i5"] == pytest.approx(18e-6)
    assert params["i4"] == pytest.approx(9e-6)
    assert params["i2"] == pytest.approx(35e-6)
    assert params["i3"] == pytest.approx(10e-6)
    assert params["n1"] == pytest.approx(1.3)
    assert params["gds2"] == pytest.approx(5e-6)
    assert params["gds3"] == pytest.approx(4e-6)


def test_conductances_to_ground():
    params = mp.extract(*operating_point())
    assert params["g1"] == pytest.approx(2e-6)      # pair and sink
    assert params["g3"] == pytest.approx(2e-6)      # source and CMFB copy
    assert params["go"] == pytest.approx(2e-6)      # M5 and M4; the closed switch is no load
    assert params["g2"] == pytest.approx(0.0)
    assert params["gtail"] == pytest.approx(1e-6)   # the tail source, not the pair


def test_capacitances():
    params = mp.extract(*operating_point())
    # the reversed M2a puts its intrinsic source capacitance on its netlist drain
    assert params["c1"] == pytest.approx(2.3e-15)
    assert params["c2"] == pytest.approx(1.2e-12 + 0.7e-15 + 0.1e-15 + 40e-15)
    assert params["c3"] == pytest.approx(5e-15)
    assert params["ctail"] == pytest.approx(50e-15)
    assert params["cin"] == pytest.approx(30e-15)
    assert params["ca"] == pytest.approx(1e-12)
    assert params["cs"] == pytest.approx(1.5e-12)
    # Cc, Cr through its switch, and twice the 1 fF between the outputs
    assert params["co"] == pytest.approx(0.15e-12 + 2e-15)
    assert params["mirror_pole"] == pytest.approx(42e-6 / 30e-15)
    assert params["bench_ci"] == pytest.approx(2e-12)
    assert params["bench_cs"] == pytest.approx(1e-12)
    assert params["bench_cl"] == pytest.approx(1e-12)


def test_swing_and_cmfb():
    params = mp.extract(*operating_point())
    assert params["n2_down"] == pytest.approx(0.8 - 0.3 - 0.1)
    assert params["n2_up"] == pytest.approx(1.5 - 0.12 - 0.8)
    share = 0.25e-12 / (0.25e-12 + 10e-15)
    assert params["gcmfb"] == pytest.approx(50e-6 * share)


def test_missing_device_fails():
    circuit, values = operating_point()
    circuit.leaves = [leaf for leaf in circuit.leaves if leaf.path != "xdut.xcore.xp1"]
    with pytest.raises(mp.ModelError, match="no device found for gm1"):
        mp.extract(circuit, values)


def test_missing_quantity_fails():
    circuit, values = operating_point(drop=f"@m.xdut.xcore.xm5a.m{P}[gm]")
    with pytest.raises(mp.ModelError, match="lacks"):
        mp.extract(circuit, values)


def test_printed_reads_and_refuses():
    log = "noise\n@m.x1[gm] = 1.5e-04\nvos_code0_mv = 10.2\nbad = nan\n"
    assert mp.printed(log, ["@m.x1[gm]", "vos_code0_mv"]) == {"@m.x1[gm]": 1.5e-4,
                                                             "vos_code0_mv": 10.2}
    with pytest.raises(mp.ModelError, match="printed no missing"):
        mp.printed(log, ["missing"])
    with pytest.raises(mp.ModelError, match="nan"):
        mp.printed(log, ["bad"])


def test_model_card_lists_every_parameter():
    params = {name: 1.0 for name in mp.MODEL_PARAMS}
    card = mp.model_card(params)
    assert card.startswith(".model luzora_amp luzora_ota ")
    assert all(f" {name}=1" in card for name in mp.MODEL_PARAMS)
    del params["gm3"]
    with pytest.raises(KeyError):
        mp.model_card(params)


def test_solver_loads():
    params = {"bench_ci": 2e-12, "bench_cs": 1e-12, "bench_cl": 1e-12, "cin": 0.1e-12,
              "co": 0.2e-12, "gm1": 1e-4, "gm2": 2e-4, "gm3": 3e-4, "gm4": 1e-4, "gm5": 3e-4,
              "c1": 0.1e-12, "c2": 1e-12, "c3": 0.1e-12, "ca": 1e-12, "cs": 1.5e-12,
              "mirror_pole": 1e9}
    point, loads, mirror = model_bench.solver_inputs(params)
    assert loads.f == pytest.approx(2 / 3.1)
    assert loads.cl == pytest.approx(0.2e-12 + 1e-12 + 2e-12 * 1.1e-12 / 3.1e-12)
    assert point.gm45_c2 == pytest.approx(4e-4 / 1e-12)
    assert mirror.share == pytest.approx(0.25)


def test_sampling_capacitors_behind_their_switches():
    text = CIRCUIT.replace("xcsp  inn sgn  {MIM}", "xsrp  inn hi cpr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15\nxcsp  cpr sgn  {MIM}")
    text = text.replace("xcsn  inp sgp  {MIM}", "xsrn  inp hi cnr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15\nxcsn  cnr sgp  {MIM}")
    circuit = mp.Circuit.read(text)
    _, values = operating_point()
    params = mp.extract(circuit, values)
    assert params["bench_cs"] == pytest.approx(1e-12)
    assert params["bench_ci"] == pytest.approx(2e-12)
    assert params["bench_cl"] == pytest.approx(1e-12)
