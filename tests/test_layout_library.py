"""The layout library's placement procedures against hand calculations."""

import shutil
import subprocess

import pytest

from conftest import ROOT

LIBRARY = ROOT / "layout/library.tcl"

# Each case sources the library in tclsh from a scratch folder with a copy of the layout parameters
# and calls procedures that need no Magic. Figures are in Magic's internal unit of 5 nm (200 to the
# um), with the library's rule values: ring_width 0.17 um, ring_contact_gap 0.36, ring_contact_pitch
# 10.00, ring_clearance 0.60, ring_well_enclosure 0.40, unit_gap 0.30, channel_margin 0.40, well_gap
# 1.50, track_pitch 0.60, track_width 0.30, trunk_pitch 1.40 and tap_reach 10.00.


def run_tcl(tmp_path, body):
    """Source the library in tclsh and run body; return the finished process."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    (tmp_path / "design").mkdir(exist_ok=True)
    shutil.copy(ROOT / "design/cp_filter.tcl", tmp_path / "design/cp_filter.tcl")
    script = tmp_path / "probe.tcl"
    script.write_text(f"set cell_name probe\nsource {LIBRARY}\n{body}\n")
    done = subprocess.run([tclsh, str(script)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def tcl(tmp_path, body):
    """Source the library in tclsh and run body; return its printed lines."""
    done = run_tcl(tmp_path, body)
    assert done.returncode == 0, done.stderr
    return [line for line in done.stdout.splitlines() if not line.startswith("probe:")]


def test_rule_values_on_the_grid(tmp_path):
    # 0.17 um is 34 units, 10 um 2,000, 0.36 um 72
    assert tcl(tmp_path, "puts [list $ring_width $ring_contact_pitch $ring_contact_gap]") == ["34 2000 72"]


@pytest.mark.parametrize("upper, places", [
    # A 25 um strip: contacts from 72 to 5,000 - 72 - 34 = 4,894, a span of 4,822 units, which
    # takes three spaces of at most 2,000, so four contacts 1,607.33 units apart, rounded:
    # 72 + 1,607 = 1,679, 72 + 3,214.67 = 3,287 and 4,894
    (5000, "72 1679 3287 4894"),
    # A span of exactly one pitch (first 72, last 2,072): two contacts
    (72 + 2000 + 34 + 72, "72 2072"),
    # One unit more: three contacts, the middle one rounded half way (1,000.5 rounds to 1,001)
    (72 + 2001 + 34 + 72, "72 1073 2073"),
    # Just room for one contact: 72 + 34 + 72
    (178, "72"),
])
def test_contact_places_along_a_strip(tmp_path, upper, places):
    assert tcl(tmp_path, f"puts [contact_places 0 {upper}]") == [places]


def test_contact_places_from_an_offset(tmp_path):
    # The 25 um strip moved 1,000 units along
    assert tcl(tmp_path, "puts [contact_places 1000 6000]") == ["1072 2679 4287 5894"]


def test_strip_too_short_for_a_contact_fails(tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design/cp_filter.tcl", tmp_path / "design/cp_filter.tcl")
    script = tmp_path / "probe.tcl"
    script.write_text(f"set cell_name probe\nsource {LIBRARY}\nputs [contact_places 0 177]\n")
    done = subprocess.run([shutil.which("tclsh"), str(script)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "too short for a contact" in done.stderr


# Stand-in devices for the row procedures: only the keys that packing and stacking read
DEVICES = """
proc stand_in {kind width height gate drain source} {
    return [dict create gate $gate drain $drain source $source bulk VSS \\
        geometry [dict create extent [list 0 0 $width $height] ring "" kind $kind]]
}
set net_order {G1 G2 G3 D1 D2 D3 VSS VDD}
"""


def test_pack_rows_offsets(tmp_path):
    # Widths 1,000, 2,000 and 1,500 with a 60-unit gap under a 3,100 limit: the first two fit
    # (0 and 1,060; 1,060 + 2,000 = 3,060), the third would end at 3,120 + 1,500 and starts a row
    lines = tcl(tmp_path, DEVICES + """
set rows [pack_rows [list [stand_in n 1000 900 G1 D1 VSS] [stand_in n 2000 1000 G1 D2 VSS] \\
    [stand_in n 1500 800 G2 D2 VSS]] 3100]
foreach row $rows { puts "[dict get $row offsets] / [dict get $row height]" }
""")
    assert lines == ["0 1060 / 1000", "0 / 800"]


def test_stack_rows_tracks_tap_rows_and_ring_gap(tmp_path):
    # Two nfet rows (heights 1,000 and 800) and one pfet row (900), with the library's own gaps:
    # ring_gap = 2 (34 + 120) + 80 + 120 = 508 and tap_gap = 34 + 2 x 120 = 274.
    # Row 0: cursor 80 -> D1 110 (cursor 200) -> VSS 230 (cursor 320) -> bottom 400 -> top 1,400
    # Row 1: 1,480; G1 of row 0 at 1,510 (cursor 1,600); tap row at 1,600 + 137 = 1,737 (cursor
    #   1,874); D2 1,904; VSS 2,024 (cursor 2,114); bottom 2,194; top 2,994
    # Row 2, a new kind: 3,074; the nfet rows' last tap row at 3,074 + 137 = 3,211 (cursor 3,348);
    #   well gap 300 to 3,648; G2 of row 1 at 3,678 (cursor 3,768); ring gap to 4,276, kind
    #   change at 3,768; D3 4,306; VDD 4,426 (cursor 4,516); bottom 4,596; top 5,496
    # End: 5,576; the pfet rows' last tap row at 5,713 (cursor 5,850); G3 of row 2 at 5,880;
    #   height 5,970
    lines = tcl(tmp_path, DEVICES + """
lassign [ring_gaps] ring_gap tap_gap
puts "gaps $ring_gap $tap_gap"
set rows [list [make_row [list [stand_in n 1000 1000 G1 D1 VSS]] {0}] \\
    [make_row [list [stand_in n 1000 800 G2 D2 VSS]] {0}] \\
    [make_row [list [stand_in p 1000 900 G3 D3 VDD]] {0}]]
puts "height [stack_rows $rows $ring_gap $tap_gap]"
puts "bottoms $row_bottoms"
puts "taps $tap_rows"
foreach key {{0 diffusion D1} {0 diffusion VSS} {0 gate G1} {1 diffusion D2} {1 diffusion VSS}
        {1 gate G2} {2 diffusion D3} {2 diffusion VDD} {2 gate G3} kind_change} {
    puts "$key = [dict get $track_y $key]"
}
set rings [ring_bounds 10000 5970]
puts "n [dict get $rings n]"
puts "p [dict get $rings p]"
""")
    assert lines == [
        "gaps 508 274", "height 5970", "bottoms 400 2194 4596", "taps {n 1737} {n 3211} {p 5713}",
        "0 diffusion D1 = 110", "0 diffusion VSS = 230", "0 gate G1 = 1510",
        "1 diffusion D2 = 1904", "1 diffusion VSS = 2024", "1 gate G2 = 3678",
        "2 diffusion D3 = 4306", "2 diffusion VDD = 4426", "2 gate G3 = 5880", "kind_change = 3768",
        # ring pitch 154: substrate ring from -154 to the kind change + 154 = 3,922; the n-well
        # ring starts 80 + 120 above it, at 4,122, and ends 154 above the top
        "n -154 -154 10154 3922", "p -154 4122 10154 6124"]


def test_trunk_columns(tmp_path):
    # One column every 280 units from the start
    lines = tcl(tmp_path, "trunk_columns {A B C} 1000\nputs [dict values $trunk_x]")
    assert lines == ["1000 1280 1560"]


def test_split_into_units(tmp_path):
    # NR, 220 um in 40 fingers, becomes 20 units of 11 um in 2 fingers; m 2 makes 40 of them.
    # The cascode's class is not listed and stays whole.
    lines = tcl(tmp_path, """
set sizes [dict create NR {kind nfet w 220 l 8 nf 40} NRC {kind nfet w 10 l 0.5 nf 1}]
set instances {{name MNR class NR m 1} {name MNS class NR m 2} {name MNRC class NRC m 1}}
lassign [split_into_units $instances $sizes {NR} 2] split sizes
foreach item $split { puts "[dict get $item name] [dict get $item class] [dict get $item m]" }
puts [dict get $sizes NR_unit]
""")
    assert lines == ["MNR NR_unit 20", "MNS NR_unit 40", "MNRC NRC 1", "kind nfet w 11.0 l 8 nf 2"]


def test_split_into_units_refuses_an_odd_finger_count(tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design/cp_filter.tcl", tmp_path / "design/cp_filter.tcl")
    script = tmp_path / "probe.tcl"
    script.write_text(f"set cell_name probe\nsource {LIBRARY}\n"
                      "split_into_units {{name M class X m 1}} {X {kind nfet w 5 l 1 nf 5}} {X} 2\n")
    done = subprocess.run([shutil.which("tclsh"), str(script)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "not a multiple of 2" in done.stderr


def test_named_instances_in_the_order_asked_and_unknown_name(tmp_path):
    lines = tcl(tmp_path, """
set instances {{name A class X} {name B class Y} {name C class Z}}
foreach item [named_instances $instances {C A}] { puts [dict get $item class] }
puts [catch {named_instances $instances {D}} message]
puts $message
""")
    assert lines == ["Z", "X", "1", "layout: no instance D"]


@pytest.mark.parametrize("groups, order", [
    # Two of a and three of b: a at 1/4 and 3/4, b at 1/6, 1/2 and 5/6
    ("{a0 a1} {b0 b1 b2}", "b0 a0 b1 a1 b2"),
    # The same groups the other way round give the same places
    ("{b0 b1 b2} {a0 a1}", "b0 a0 b1 a1 b2"),
    # Two and four: a at 1/4 and 3/4, b at 1/8, 3/8, 5/8 and 7/8
    ("{a0 a1} {b0 b1 b2 b3}", "b0 a0 b1 b2 a1 b3"),
    # Ties keep the order of the groups, in either order
    ("{a0} {b0}", "a0 b0"),
    ("{b0} {a0}", "b0 a0"),
])
def test_interleave_places(tmp_path, groups, order):
    assert tcl(tmp_path, f"puts [interleave {{{groups}}}]") == [order]


MAG_BODY = "tech sky130A\n{scale}timestamp 1\n<< nmos >>\nrect -200 -54 200 22\n<< checkpaint >>\nrect -830 -100 830 100\n<< end >>\n"


@pytest.mark.parametrize("scale, rect", [
    # Magic leaves out the magscale line where every coordinate is even in lambda: the file is in
    # lambda, and a 4 um gate (400 lambda) is 800 internal units
    ("", "-400 -108 400 44"),
    ("magscale 1 2\n", "-200 -54 200 22"),
    ("magscale 1 1\n", "-400 -108 400 44"),
])
def test_read_mag_rects_in_internal_units(tmp_path, scale, rect):
    (tmp_path / "unit.mag").write_text("magic\n" + MAG_BODY.format(scale=scale))
    assert tcl(tmp_path, "puts [lindex [dict get [read_mag_rects unit.mag] nmos] 0]") == [rect]


def test_read_mag_rects_refuses_another_scale(tmp_path):
    (tmp_path / "unit.mag").write_text("magic\n" + MAG_BODY.format(scale="magscale 1 4\n"))
    done = run_tcl(tmp_path, "puts [read_mag_rects unit.mag]")
    assert done.returncode != 0 and "magscale 1 4" in done.stderr


@pytest.mark.parametrize("height, taps, bottom", [
    # Three devices on D1 to D3 and VSS: four diffusion tracks put the cursor at 80 + 4 x 120 = 560,
    # so the row's top lies 560 + 80 + height above the ring; past tap_reach (2,000 units) the
    # row gets a tap row at 560 + 137 = 697, and its bottom moves to 560 + 274 + 80 = 914
    (1360, "", 640), (1361, "{n 697}", 914)])
def test_stack_rows_gives_a_far_row_its_own_tap_row(tmp_path, height, taps, bottom):
    lines = tcl(tmp_path, DEVICES + f"""
lassign [ring_gaps] ring_gap tap_gap
set devices [list [stand_in n 1000 {height} G1 D1 VSS] [stand_in n 1000 {height} G1 D2 VSS] \\
    [stand_in n 1000 {height} G1 D3 VSS]]
set rows [list [make_row $devices {{0 1060 2120}}]]
stack_rows $rows $ring_gap $tap_gap
puts "taps [lrange $tap_rows 0 end-1]"
puts "bottoms $row_bottoms"
""")
    assert lines == [f"taps {taps}", f"bottoms {bottom}"]


# The top cell's procedures

def test_row_origins_put_boxes_gap_apart(tmp_path):
    # A box from (-10, -5) to (90, 45) goes to x = 0 at origin (10, 5); it ends at 100, so with a gap
    # of 20 the next box, from (0, 0) to (50, 100), starts at 120 and the third, from (30, 40) to
    # (60, 70), at 120 + 50 + 20 = 190, at origin (190 - 30, -40)
    assert tcl(tmp_path, "puts [row_origins {{-10 -5 90 45} {0 0 50 100} {30 40 60 70}} 20]") == [
        "{10 5} {120 0} {160 -40}"]


def test_channel_tracks_from_the_bottom(tmp_path):
    # track_width is 0.30 um (60 units): A centred at 1,000 + 30; B, 400 wide, starts at
    # 1,000 + 60 + 160 = 1,220 and is centred at 1,420; C starts at 1,220 + 400 + 160 = 1,780 and
    # is centred at 1,810; the channel's top is 1,780 + 60 = 1,840
    lines = tcl(tmp_path, """
set tracks [channel_tracks {A B C} [dict create B 400] 1000 160]
dict for {net track} $tracks { puts "$net $track" }
puts "top $channel_top"
""")
    assert lines == ["A 1030 60", "B 1420 400", "C 1810 60", "top 1840"]


@pytest.mark.parametrize("width, offsets", [
    # One via for each whole um of width, 1 um (200 units) apart about the centre, and at least one
    (60, "0"), (399, "0"), (400, "-100 100"), (600, "-200 0 200")])
def test_via_offsets_across_a_track(tmp_path, width, offsets):
    assert tcl(tmp_path, f"puts [via_offsets {width}]") == [offsets]


# A stand-in MiM unit: 5,700 units wide and high from -2,800, its contact from -2,500 to 2,500
MIM_UNIT = "set unit [dict create cell u extent {-2800 -2800 2900 2900} contact {-2500 -2500 2500 2500}]\n"


def test_mim_array_size_and_contact_places(tmp_path):
    # mim_gap is 1.20 um (240 units), so the pitch is 5,700 + 240 = 5,940; three columns are
    # 2 x 5,940 + 5,700 = 17,580 wide and two rows 5,940 + 5,700 = 11,640 high. With the lower left
    # corner at (1,000, 2,000) the first unit's origin is at 1,000 + 2,800 and its contact's centre
    # at 0 from there, so the columns' contacts lie at 3,800, 9,740 and 15,680 and the rows' at
    # 4,800 and 10,740
    lines = tcl(tmp_path, MIM_UNIT + """
puts [mim_array_size $unit 3 2]
puts [mim_contact_places $unit 3 2 1000 2000]
""")
    assert lines == ["5940 5940 17580 11640", "{3800 9740 15680} {4800 10740}"]


def test_mim_unit_over_30_um_fails(tmp_path):
    done = run_tcl(tmp_path, "mim_unit 30.01 20")
    assert done.returncode != 0 and "limited to 30 um" in done.stderr


PORTS_MAG = """magic
tech sky130A
{scale}timestamp 1
<< labels >>
rlabel metal3 100 200 160 260 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 0 10 10 0 inner
flabel metal3 s 300 -40 360 20 0 FreeSans 400 0 0 0 VCTRL
port 2 nsew signal bidirectional
<< end >>
"""


@pytest.mark.parametrize("scale, vdd, vctrl", [
    ("magscale 1 2\n", "100 200 160 260", "300 -40 360 20"),
    # A file in lambda: twice the figures in internal units
    ("", "200 400 320 520", "600 -80 720 40")])
def test_read_mag_ports_takes_labels_with_a_port_line(tmp_path, scale, vdd, vctrl):
    # The label "inner" has no port line and is left out
    (tmp_path / "cell.mag").write_text(PORTS_MAG.format(scale=scale))
    lines = tcl(tmp_path, "dict for {net box} [read_mag_ports cell.mag] { puts \"$net $box\" }")
    assert lines == [f"VDD {vdd}", f"VCTRL {vctrl}"]


@pytest.mark.parametrize("text, message", [
    (PORTS_MAG.format(scale="").replace("rlabel metal3 100 200 160 260 0 VDD\n", ""), "port line without a label"),
    (PORTS_MAG.format(scale="magscale 1 4\n"), "magscale 1 4"),
    ("magic\ntech sky130A\n<< labels >>\nrlabel metal1 0 0 10 10 0 inner\n<< end >>\n", "has no ports"),
    # A garbled label line is not a label, so its port line has none before it
    (PORTS_MAG.format(scale="").replace("rlabel metal3 100 200 160 260 0 VDD", "rlabel metal3 100 200 VDD"),
     "port line without a label")])
def test_read_mag_ports_refuses_a_bad_file(tmp_path, text, message):
    (tmp_path / "cell.mag").write_text(text)
    done = run_tcl(tmp_path, "puts [read_mag_ports cell.mag]")
    assert done.returncode != 0 and message in done.stderr


def test_read_mag_ports_of_a_missing_file_fails(tmp_path):
    done = run_tcl(tmp_path, "puts [read_mag_ports missing.mag]")
    assert done.returncode != 0 and "missing.mag" in done.stderr


def test_unit_box_of_one_cell_written_and_read(tmp_path):
    # Two units of A, from (0, 100) to (50, 150) and from (60, 90) to (110, 140), and one of B
    # further out: A's box is (0, 90) to (110, 150)
    lines = tcl(tmp_path, """
set placed_units {{A 0 100 50 150} {B 500 500 600 600} {A 60 90 110 140}}
write_unit_box box.txt A
puts [read_box box.txt]
""")
    assert lines == ["0 90 110 150"]


def test_unit_box_of_a_cell_never_placed_fails(tmp_path):
    done = run_tcl(tmp_path, "set placed_units {{A 0 0 1 1}}\nwrite_unit_box box.txt C")
    assert done.returncode != 0 and "no unit of C was placed" in done.stderr


@pytest.mark.parametrize("text", ["", "0 90 110\n", "0 90 x 150\n"])
def test_read_box_refuses_a_garbled_file(tmp_path, text):
    (tmp_path / "box.txt").write_text(text)
    done = run_tcl(tmp_path, "puts [read_box box.txt]")
    assert done.returncode != 0 and "holds no box" in done.stderr
