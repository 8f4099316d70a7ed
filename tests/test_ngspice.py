import os
from pathlib import Path

import pytest

from thrim.ngspice import (
    FallbackError,
    NgspiceError,
    Session,
    data_rows,
    fell_back,
    initial_conditions,
    nodesets,
    parse_values,
    paused,
    problems,
    subcircuit_names,
)

# Output lines as the shared library hands them over, prefix removed
PRINTED = [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "v(vout) = 1.2004358161e+00",
    "v(vout)[4] = 1.1832432711e+00",
    "v(xdut.fb) = 6.0021216109e-01",
]

FALLBACK = [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "No. of Data Rows : 1",
]

FAILED_FALLBACK = [
    "Note: Transient op started",
    "Error: Transient op failed, timestep too small",
    "doAnalyses: OP:  Timestep too small; trouble with node \"vout\"",
    "op simulation(s) aborted",
]

STEPPED = [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: True gmin stepping completed",
    "No. of Data Rows : 1",
]

NODES = """* Intermediate Transient Solution
* Circuit: * thrim trim bench
* Recorded at simulation time: 0
.ic v(vin) = 3.3
.ic v(vout) = 1.20207
.ic v(xdut.xblocks.xcore.xbias.rdb) = 0.00142972
.ic v(xdut.xblocks.enb) = 3.33067e-16
"""


# Values

def test_values_known_answer():
    values = parse_values(PRINTED, ["v(vout)", "v(xdut.fb)", "v(vout)[4]"])
    assert values == {"v(vout)": 1.2004358161, "v(xdut.fb)": 0.60021216109,
                      "v(vout)[4]": 1.1832432711}


def test_values_ignore_case():
    assert parse_values(["V(VOUT) = 1.5"], ["v(vout)"]) == {"v(vout)": 1.5}


def test_missing_value_fails():
    with pytest.raises(NgspiceError, match="no value for v\\(gate\\)"):
        parse_values(PRINTED, ["v(vout)", "v(gate)"])


@pytest.mark.parametrize("line", ["v(vout) = 1.2.0", "v(vout) = nan", "v(vout) = inf",
                                  "v(vout) = 1.2e+00V"])
def test_garbled_value_fails(line):
    with pytest.raises(NgspiceError):
        parse_values([line], ["v(vout)"])


def test_value_printed_twice_fails():
    with pytest.raises(NgspiceError, match="twice"):
        parse_values(["v(vout) = 1.2", "v(vout) = 1.3"], ["v(vout)"])


# Problems and fallback

def test_clean_output_has_no_problems():
    assert problems(PRINTED) == []
    assert not fell_back(PRINTED)


def test_gmin_stepping_that_recovers_is_no_problem():
    assert problems(STEPPED) == []
    assert not fell_back(STEPPED)


def test_transient_fallback_is_seen():
    assert fell_back(FALLBACK)
    assert problems(FALLBACK) == ["Note: Transient op started",
                                  "Note: Transient op finished successfully"]


def test_failed_fallback_is_an_error_not_a_fallback():
    assert not fell_back(FAILED_FALLBACK)
    assert len(problems(FAILED_FALLBACK)) == 4


@pytest.mark.parametrize("line", [
    "Error: no such device or model name vnot",
    "Warning from checkvalid: vector q is not available or has zero length.",
    "Warning: upper limit 33 should be 32",
    "Warning: singular matrix:  check node xdut.pub",
    "Command 'source' failed:",
    "Simulation interrupted due to error!",
])
def test_error_lines_are_problems(line):
    assert problems(["Doing analysis at TEMP = 27.000000", line]) == [line]


# A stop command's pause, as the shared library prints it

PAUSED = [
    "Initial Transient Solution",
    "3 : condition met: stop  when time > 1e-05 when v(vout) > 1.0",
    "doAnalyses: pause requested",
    "tran simulation interrupted",
]


def test_pause_is_seen():
    assert paused(PAUSED)
    assert not paused(PRINTED)
    assert not paused(["Simulation interrupted due to error!"])


def test_pause_is_a_problem_to_a_plain_command():
    assert problems(PAUSED) == ["tran simulation interrupted"]


# Data rows

def test_data_rows_known_answer():
    assert data_rows(["Using SPARSE 1.3", "No. of Data Rows : 33"]) == 33


@pytest.mark.parametrize("lines", [[], ["No. of Data Rows : 3", "No. of Data Rows : 4"],
                                   ["No. of Data Rows : many"]])
def test_data_rows_missing_or_garbled_fails(lines):
    with pytest.raises(NgspiceError):
        data_rows(lines)


# Node voltages as hints

def test_nodesets_known_answer():
    assert nodesets(NODES) == [
        ".nodeset v(vin)=3.3",
        ".nodeset v(vout)=1.20207",
        ".nodeset v(xdut.xblocks.xcore.xbias.rdb)=0.00142972",
        ".nodeset v(xdut.xblocks.enb)=3.33067e-16",
    ]


def test_initial_conditions_known_answer():
    assert initial_conditions(NODES) == [
        ".ic v(vin)=3.3",
        ".ic v(vout)=1.20207",
        ".ic v(xdut.xblocks.xcore.xbias.rdb)=0.00142972",
        ".ic v(xdut.xblocks.enb)=3.33067e-16",
    ]


@pytest.mark.parametrize("text", [
    "* only comments\n",
    ".ic v(vout) = nan\n",
    ".ic v(vout) = 1.2x\n",
    ".ic i(vout) = 1.2\n",
    ".ic v(vout) 1.2\n",
])
@pytest.mark.parametrize("convert", [nodesets, initial_conditions])
def test_node_voltages_missing_or_garbled_fail(text, convert):
    with pytest.raises(NgspiceError):
        convert(text)


# Subcircuit names

NETLIST = """* cells
.subckt thrim_code VOUT VSS TRIM4 G4
xbuf4 G4 TRIM4 VOUT VSS sg13g2_buf_1
XXOR3 G3 TRIM4 TRIM3 VOUT VSS SG13G2_XOR2_1
.ends thrim_code
.SUBCKT thrim_pass VIN VSS VOUT GATE
xmpass VOUT GATE VIN VIN sg13_hv_pmos w=3000u l=0.5u ng=300
.ends
"""


def test_subcircuit_names_known_answer():
    defined, used = subcircuit_names(NETLIST)
    assert defined == {"thrim_code", "thrim_pass"}
    assert used == {"sg13g2_buf_1", "sg13g2_xor2_1", "sg13_hv_pmos"}


@pytest.mark.parametrize("text", [".subckt\n", "xbroken\n", "x1 w=2u l=1u\n"])
def test_subcircuit_names_garbled_fails(text):
    with pytest.raises(NgspiceError):
        subcircuit_names(text)


# The shared library itself. One ngspice instance serves the whole module, so the
# kit's start-up file is run once and every deck below shares it.

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


@pytest.fixture(scope="module")
def session():
    os.environ["PDK"] = "ihp-sg13g2"
    return Session(init=KIT / "libs.tech" / "ngspice" / ".spiceinit")


def write(path, lines):
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


def test_second_instance_is_refused(session):
    with pytest.raises(NgspiceError, match="already loaded"):
        Session()


def test_divider_operating_point(session, tmp_path):
    session.load(write(tmp_path / "divider.sp",
                       ["* divider", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 2k"]))
    session.command("op")
    assert session.values(["v(b)"])["v(b)"] == pytest.approx(0.8, rel=1e-9)

    rows = data_rows(session.command("dc v1 0 1.2 0.3"))
    assert rows == 5
    assert session.values(["v(b)[4]"])["v(b)[4]"] == pytest.approx(0.8, rel=1e-9)


def test_unknown_device_and_vector_fail(session, tmp_path):
    session.load(write(tmp_path / "divider.sp",
                       ["* divider", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 2k"]))
    session.command("op")
    with pytest.raises(NgspiceError, match="no such device"):
        session.command("alter rnone 5")
    with pytest.raises(NgspiceError, match="checkvalid"):
        session.values(["v(nowhere)"])


def test_transient_fallback_raises(session, tmp_path):
    # A latch with every other route to the operating point switched off
    session.load(write(tmp_path / "latch.sp", [
        "* latch", ".model nch nmos level=1 vto=0.7 kp=100u", "vd d 0 3.3",
        "r1 d x 100k", "r2 d y 100k", "m1 x y 0 0 nch w=10u l=1u", "m2 y x 0 0 nch w=10u l=1u",
        ".option itl1=1 gminsteps=0 srcsteps=0 noopiter",
    ]))
    with pytest.raises(FallbackError):
        session.command("op")


def mismatch_deck(path, seed):
    device = "sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
    return write(path, [
        "* mismatch draw", ".lib cornerMOShv.lib mos_tt_mismatch", f".option seed={seed}",
        "vd d 0 1.0", "vg g 0 1.0", f"xm1 d g 0 0 {device}", f"xm2 d g 0 0 {device}",
    ])


def drain_currents(session):
    session.command("op")
    names = ["@n.xm1.nsg13_hv_nmos[ids]", "@n.xm2.nsg13_hv_nmos[ids]"]
    values = session.values(names)
    return tuple(values[name] for name in names)


def test_reload_and_alter_keep_the_mismatch_draw(session, tmp_path):
    deck = mismatch_deck(tmp_path / "seed7.sp", 7)
    session.load(deck)
    first = drain_currents(session)
    assert abs(first[0] - first[1]) > 1e-3 * first[0]

    session.command("alter vg dc = 1.2")
    session.command("option temp = 105")
    drain_currents(session)
    session.command("alter vg dc = 1.0")
    session.command("option temp = 27")
    assert drain_currents(session) == first

    session.command("remcirc")
    session.load(deck)
    assert drain_currents(session) == first

    session.command("remcirc")
    session.load(mismatch_deck(tmp_path / "seed8.sp", 8))
    assert drain_currents(session) != first


# Last, because ngspice does not recover from a failed source
def test_stop_pauses_a_transient_only_when_asked(session, tmp_path):
    deck = write(tmp_path / "rc.sp", ["* rc", "v1 a 0 pwl(0 0 1u 1)", "r1 a b 1k", "c1 b 0 1n"])
    stop = "stop when time > 2u when v(b) > 0.5"
    session.load(deck)
    session.command(stop)
    with pytest.raises(NgspiceError, match="interrupted"):
        session.command("tran 10n 10u")

    # A stop belongs to the loaded circuit, so a reload drops it
    session.load(deck)
    assert not paused(session.command("tran 10n 10u", pause=True))

    session.load(deck)
    session.command(stop)
    lines = session.command("tran 10n 10u", pause=True)
    assert paused(lines)
    session.command("let paused_at = time[length(time) - 1]")
    assert 2e-6 < session.values(["paused_at"])["paused_at"] < 3e-6


# Runs last: the missing deck ends the shared library's session
def test_missing_deck_fails(session, tmp_path):
    with pytest.raises(NgspiceError):
        session.load(tmp_path / "absent.sp")
    with pytest.raises(NgspiceError, match="exited"):
        session.command("op")
