"""Drawn core of the AGC detector, placed in rows from the kit's PCells and wired on hand-chosen tracks.

The devices stage needs the klayout module, the draw stage gdstk and the plot stage matplotlib.
"""
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
DEVICE_GDS = BUILD / "agc_detector_devices.gds"
LAYOUT_GDS = BUILD / "agc_detector.gds"
PICTURE = ROOT / "doc" / "agc_detector_layout.png"

# device sizes as in the schematic: kind, drain, gate, source, w, l, m and bulk
# Bulk is VSS for NMOS and VDD for PMOS unless given.
DEVICES = {
    # peak track loop
    "pk_mbias": ("n", "IB", "IB", "VSS", 2, 2, 20),
    "pk_mtaila": ("n", "pk_taila", "IB", "VSS", 2, 2, 28),
    "pk_mtailb": ("n", "pk_tailb", "IB", "VSS", 2, 2, 28),
    "pk_mtailc": ("n", "pk_tailc", "IB", "VSS", 2, 2, 4),
    "pk_msmall": ("n", "pk_small", "IB", "VSS", 2, 2, 1),
    "pk_msmallp": ("p", "pk_small", "pk_small", "VDD", 1, 2, 1),
    "pk_mslowp": ("p", "pk_slowbias", "pk_small", "VDD", 1, 2, 1),
    "pk_mslown": ("n", "pk_slowbias", "pk_slowbias", "VSS", 0.5, 2, 34),
    "pk_m1a": ("n", "pk_x", "INP", "pk_taila", 2, 1, 2),
    "pk_m2a": ("n", "pk_d2", "vpk", "pk_taila", 2, 1, 2),
    "pk_m1b": ("n", "pk_x", "RPK", "pk_tailb", 2, 1, 2),
    "pk_m2b": ("n", "pk_d2", "INN", "pk_tailb", 2, 1, 2),
    "pk_mp2": ("p", "pk_d2", "pk_mirror", "VDD", 1, 0.5, 4),
    "pk_mp1": ("p", "pk_x", "pk_mirror", "VDD", 1, 0.5, 4),
    "pk_mfollow": ("n", "VDD", "pk_d2", "pk_mirror", 10, 0.5, 1),
    "pk_mfollowbias": ("n", "pk_mirror", "IB", "VSS", 2, 2, 16),
    "pk_md": ("p", "pk_x", "pk_x", "VDD", 0.3, 0.5, 1),
    "pk_mch": ("p", "vpk", "pk_x", "VDD", 0.3, 0.5, 9),
    "pk_mbleed": ("n", "vpk", "pk_slowbias", "VSS", 0.5, 2, 1),
    "pk_mfast": ("n", "vpk", "fast", "pk_fastsrc", 0.5, 0.13, 1),
    "pk_mfastsrc": ("n", "pk_fastsrc", "pk_slowbias", "VSS", 0.5, 2, 8),
    "pk_mc1": ("n", "pk_clampout", "vpk", "pk_tailc", 1, 0.5, 1),
    "pk_mc2": ("n", "pk_clampd", "REFP", "pk_tailc", 3, 0.5, 1),
    "pk_mcp2": ("p", "pk_clampd", "pk_clampd", "VDD", 1, 0.5, 1),
    "pk_mcp1": ("p", "pk_clampout", "pk_clampd", "VDD", 1, 0.5, 1),
    "pk_mbufp1": ("p", "pk_clampmid", "pk_clampout", "VDD", 1, 0.5, 1),
    "pk_mbufn1": ("n", "pk_clampmid", "pk_clampout", "VSS", 0.3, 1, 1),
    "pk_mbufp2": ("p", "pk_clampgate", "pk_clampmid", "VDD", 0.5, 0.13, 1),
    "pk_mbufn2": ("n", "pk_clampgate", "pk_clampmid", "VSS", 0.5, 0.13, 1),
    "pk_mpull": ("p", "pk_x", "pk_clampgate", "VDD", 1, 0.13, 1),
    # valley track loop
    "vl_mbias": ("n", "ibvalley", "ibvalley", "VSS", 2, 2, 20),
    "vl_mtaila": ("n", "vl_taila", "ibvalley", "VSS", 2, 2, 28),
    "vl_mtailb": ("n", "vl_tailb", "ibvalley", "VSS", 2, 2, 28),
    "vl_msmall": ("n", "vl_slowbias", "ibvalley", "VSS", 2, 2, 1),
    "vl_mslowp": ("p", "vl_slowbias", "vl_slowbias", "VDD", 0.5, 2, 37),
    "vl_mpbias": ("n", "vl_pbias", "ibvalley", "VSS", 2, 2, 4),
    "vl_mpbiasd": ("p", "vl_pbias", "vl_pbias", "VDD", 2, 1, 1),
    "vl_mtailc": ("p", "vl_tailc", "vl_pbias", "VDD", 2, 1, 1),
    "vl_m1a": ("n", "vl_x", "INN", "vl_taila", 1, 2, 3),
    "vl_m2a": ("n", "vl_d2", "INP", "vl_taila", 1, 2, 3),
    "vl_m1b": ("n", "vl_x", "vl_senseup", "vl_tailb", 1, 2, 2),
    "vl_m2b": ("n", "vl_d2", "vl_refup", "vl_tailb", 1, 2, 2),
    "vl_mshiftsense": ("p", "VSS", "vvl", "vl_senseup", 10, 0.5, 2, "vl_senseup"),
    "vl_mshiftref": ("p", "VSS", "RVL", "vl_refup", 10, 0.5, 2, "vl_refup"),
    "vl_mshiftsensebias": ("p", "vl_senseup", "vl_pbias", "VDD", 2, 1, 1),
    "vl_mshiftrefbias": ("p", "vl_refup", "vl_pbias", "VDD", 2, 1, 1),
    "vl_mp2": ("p", "vl_d2", "vl_mirror", "VDD", 1, 0.5, 4),
    "vl_mp1": ("p", "vl_x", "vl_mirror", "VDD", 1, 0.5, 4),
    "vl_mfollow": ("n", "VDD", "vl_d2", "vl_mirror", 10, 0.5, 1),
    "vl_mfollowbias": ("n", "vl_mirror", "ibvalley", "VSS", 2, 2, 16),
    "vl_md": ("p", "vl_x", "vl_x", "VDD", 0.5, 0.3, 1),
    "vl_mturn": ("p", "vl_turn", "vl_x", "VDD", 0.5, 0.3, 8),
    "vl_mturnd": ("n", "vl_turn", "vl_turn", "VSS", 0.5, 0.3, 1),
    "vl_mch": ("n", "vvl", "vl_turn", "VSS", 0.5, 0.3, 1),
    "vl_mturnsink": ("n", "vl_turn", "ibvalley", "VSS", 0.25, 2, 2),
    "vl_mbleed": ("p", "vvl", "vl_slowbias", "VDD", 0.5, 2, 1),
    "vl_mfast": ("p", "vvl", "fastb", "vl_fastsrc", 0.5, 0.13, 1),
    "vl_mfastsrc": ("p", "vl_fastsrc", "vl_slowbias", "VDD", 0.5, 2, 8),
    "vl_mc1": ("p", "vl_clampd", "vvl", "vl_tailc", 1, 0.5, 1),
    "vl_mc2": ("p", "vl_clampout", "REFN", "vl_tailc", 2, 0.5, 1),
    "vl_mcn2": ("n", "vl_clampd", "vl_clampd", "VSS", 1, 0.5, 1),
    "vl_mcn1": ("n", "vl_clampout", "vl_clampd", "VSS", 1, 0.5, 1),
    "vl_mbufp1": ("p", "vl_clampmid", "vl_clampout", "VDD", 0.3, 0.5, 1),
    "vl_mbufn1": ("n", "vl_clampmid", "vl_clampout", "VSS", 0.3, 0.5, 1),
    "vl_mbufp2": ("p", "vl_clampgate", "vl_clampmid", "VDD", 0.5, 0.13, 1),
    "vl_mbufn2": ("n", "vl_clampgate", "vl_clampmid", "VSS", 0.5, 0.13, 1),
    "vl_mpull": ("p", "vl_x", "vl_clampgate", "VDD", 1, 0.13, 1),
    # bias
    "mnp0": ("n", "pbias", "IB", "VSS", 2, 2, 4),
    "mp0": ("p", "pbias", "pbias", "VDD", 2, 1, 2),
    "mibvalley": ("p", "ibvalley", "pbias", "VDD", 2, 1, 10),
    "mnp3": ("n", "vcbias", "IB", "VSS", 2, 2, 2),
    "mp3": ("p", "vcbias", "vcbias", "VDD", 0.5, 2, 10),
    "mpn3": ("p", "upbias", "vcbias", "VDD", 0.5, 2, 1),
    "mn3": ("n", "upbias", "upbias", "VSS", 0.5, 2, 12),
    # DDA
    "mdtn": ("n", "dtailn", "IB", "VSS", 2, 2, 4),
    "mdn1": ("n", "peakbranch", "vpk", "dtailn", 4, 1, 2),
    "mdn2": ("n", "refpbranch", "REFP", "dtailn", 4, 1, 2),
    "mdpd1": ("p", "peakbranch", "peakbranch", "VDD", 6, 4, 2),
    "mdpd2": ("p", "refpbranch", "refpbranch", "VDD", 6, 4, 2),
    "mdpf": ("p", "refpflip", "refpbranch", "VDD", 6, 4, 2),
    "mdnf": ("n", "refpflip", "refpflip", "VSS", 1, 4, 2),
    "mdtp": ("p", "dtailp", "pbias", "VDD", 2, 1, 2),
    "mdp1": ("p", "valleybranch", "vvl", "dtailp", 4, 1, 2),
    "mdp2": ("p", "refnbranch", "REFN", "dtailp", 4, 1, 2),
    "mdnd1": ("n", "valleybranch", "valleybranch", "VSS", 1, 4, 2),
    "mdnd2": ("n", "refnbranch", "refnbranch", "VSS", 1, 4, 2),
    "mdnv": ("n", "valleyflip", "valleybranch", "VSS", 1, 4, 2),
    "mdpv": ("p", "valleyflip", "valleyflip", "VDD", 1, 4, 2),
    "merr1": ("p", "err", "peakbranch", "VDD", 6, 4, 2),
    "merr2": ("p", "err", "valleyflip", "VDD", 1, 4, 2),
    "merr3": ("n", "err", "refpflip", "VSS", 1, 4, 2),
    "merr4": ("n", "err", "refnbranch", "VSS", 1, 4, 2),
    "mthr1": ("p", "thr", "peakbranch", "VDD", 6, 4, 6),
    "mthr2": ("p", "thr", "valleyflip", "VDD", 1, 4, 6),
    "mthr3": ("n", "thr", "refpflip", "VSS", 1, 4, 6),
    "mthr4": ("n", "thr", "refnbranch", "VSS", 1, 4, 6),
    "mthr": ("n", "thr", "IB", "VSS", 2, 2, 5),
    # proportional band: class-AB split of err, balance level, gain-down and gain-up paths
    "msplitn": ("n", "upin", "splitn", "err", 0.5, 1, 1),
    "msplitp": ("p", "downin", "splitp", "err", 2, 1, 1, "err"),
    "msplitsrc": ("p", "splitn", "vcbias", "VDD", 0.5, 2, 1),
    "msplitnd": ("n", "splitn", "splitn", "splitlevel", 0.5, 1, 6),
    "msplitpd": ("p", "splitp", "splitp", "splitlevel", 2, 1, 1, "splitlevel"),
    "msplitsink": ("n", "splitp", "upbias", "VSS", 0.5, 2, 2),
    "mlevelp": ("p", "splitlevel", "splitlevel", "VDD", 1.5, 8, 1),
    "mleveln": ("n", "splitlevel", "splitlevel", "VSS", 1, 8, 1),
    "mdownd": ("n", "downin", "downin", "VSS", 0.5, 4, 1),
    "mdowncopy": ("n", "downcas", "downin", "VSS", 0.5, 4, 1),
    "mdowncas": ("n", "downmid", "splitlevel", "downcas", 0.5, 1, 1),
    "mdownlimd": ("p", "downlimd", "vcbias", "VDD", 0.5, 6, 6),
    "mdownmir": ("p", "downmid", "downmid", "downlimd", 0.5, 2, 6),
    "mdownlim": ("p", "downlim", "vcbias", "VDD", 0.5, 6, 1),
    "mdownout": ("p", "VC", "downmid", "downlim", 0.5, 2, 1),
    "mupmir": ("p", "upin", "upin", "VDD", 0.5, 2, 6),
    "mupcopy": ("p", "upmid", "upin", "VDD", 0.5, 2, 1),
    "mupd": ("n", "upmid", "upgate", "uplimd", 0.5, 4, 1),
    "muplimd": ("n", "uplimd", "upbias", "VSS", 0.5, 2, 1),
    "mupfollow": ("n", "VDD", "upmid", "upgate", 0.5, 0.5, 1),
    "mupfollowbias": ("n", "upgate", "upbias", "VSS", 0.5, 2, 8),
    "mupout": ("n", "VC", "upgate", "uplim", 0.5, 4, 1),
    "muplim": ("n", "uplim", "upbias", "VSS", 0.5, 2, 1),
    # fast decision
    "minvp3": ("p", "fastb", "thr", "VDD", 0.5, 0.5, 1),
    "minvn3": ("n", "fastb", "thr", "VSS", 0.5, 0.5, 1),
    "minvp4": ("p", "fast", "fastb", "VDD", 0.5, 0.13, 1),
    "minvn4": ("n", "fast", "fastb", "VSS", 0.5, 0.13, 1),
    # fast gain-down
    "mfastsrc": ("p", "fastsrc", "vcbias", "VDD", 0.5, 2, 4),
    "mfastsw": ("p", "VC", "fastb", "fastsrc", 0.5, 0.5, 1),
}

# MIM capacitors: top plate, bottom plate, w, l
CAPACITORS = {
    "pk_chold": ("vpk", "VSS", 23, 23),
    "vl_chold": ("VDD", "vvl", 23, 23),
    "cloop1": ("VC", "VSS", 57.26, 57.26),
    "cloop2": ("VC", "VSS", 57.26, 57.26),
}

PORTS = ["VDD", "VSS", "INP", "INN", "REFP", "REFN", "RPK", "RVL", "IB", "VC", "vpk", "vvl"]

def units(name, count):
    """A device split into `count` equal units, for interdigitating a ratio with its diode."""
    return [("unit", name)] * count


# floorplan, bottom row first
# "n" and "p" rows sit on a tap strip of their rail; a "well" row gives each device
# its own NWell tied to its source. Items are whole devices, units of a device split
# for common centroid ("unit"), or dummies ("dummy", width, length) of the row's kind.
ROWS = [
    ("n", "peak bias", ["pk_mtaila", "pk_mfollowbias", "pk_mtailb", "pk_mbleed", "pk_mfastsrc", "pk_mbias",
                        "pk_mtailc", "pk_msmall", "pk_mslown"]),
    ("n", "peak pairs", [("dummy", 2, 1), ("unit", "pk_m1a"), ("unit", "pk_m2a"), ("unit", "pk_m2a"),
                         ("unit", "pk_m1a"), ("dummy", 2, 1), "pk_mfollow", ("dummy", 2, 1), ("unit", "pk_m1b"),
                         ("unit", "pk_m2b"), ("unit", "pk_m2b"), ("unit", "pk_m1b"), ("dummy", 2, 1),
                         "pk_mfast", "pk_mc1", "pk_mc2", "pk_mbufn1", "pk_mbufn2"]),
    ("p", "peak mirror", [("dummy", 1, 0.5), ("unit", "pk_mp1"), ("unit", "pk_mp2"), ("unit", "pk_mp2"),
                          ("unit", "pk_mp1"), ("dummy", 1, 0.5), "pk_md", "pk_mch", "pk_mpull", "pk_msmallp",
                          "pk_mslowp", "pk_mcp2", "pk_mcp1", "pk_mbufp1", "pk_mbufp2"]),
    ("n", "valley bias", ["vl_mtaila", "vl_mturnsink", "vl_mfollowbias", "vl_mtailb", "vl_mbias", "vl_mpbias",
                          "vl_msmall"]),
    ("n", "valley pairs", [("dummy", 1, 2), ("unit", "vl_m1a"), ("unit", "vl_m2a"), ("unit", "vl_m2a"),
                           ("unit", "vl_m1a"), ("dummy", 1, 2), "vl_mturnd", "vl_mch", "vl_mfollow",
                           ("dummy", 1, 2), ("unit", "vl_m1b"), ("unit", "vl_m2b"), ("unit", "vl_m2b"),
                           ("unit", "vl_m1b"), ("dummy", 1, 2), "vl_mcn2", "vl_mcn1", "vl_mbufn1",
                           "vl_mbufn2"]),
    ("p", "valley mirror", [("dummy", 1, 0.5), ("unit", "vl_mp1"), ("unit", "vl_mp2"), ("unit", "vl_mp2"),
                            ("unit", "vl_mp1"), ("dummy", 1, 0.5), "vl_md", "vl_mturn", "vl_mpull", "vl_mbleed",
                            "vl_mfast", "vl_mfastsrc", "vl_mslowp", "vl_mpbiasd", "vl_mtailc",
                            "vl_mshiftsensebias", "vl_mshiftrefbias", "vl_mc1", "vl_mc2", "vl_mbufp1",
                            "vl_mbufp2"]),
    ("well", "valley level shift", ["vl_mshiftsense", "vl_mshiftref"]),
    ("n", "DDA", ["mdtn", ("dummy", 4, 1), ("unit", "mdn1"), ("unit", "mdn2"), ("unit", "mdn2"),
                  ("unit", "mdn1"), ("dummy", 4, 1), "mdnf", "mdnd1", "mdnd2", "mdnv", "merr3", "merr4",
                  "mthr3", "mthr4"]),
    ("n", "bias and pump", ["mthr", "mnp0", "mnp3", "mn3", "minvn3", "minvn4", "mleveln",
                            *units("msplitnd", 3), "msplitn", *units("msplitnd", 3),
                            *units("msplitsink", 2), "mdownd", "mdowncopy", "mdowncas", "mupd", "mupout",
                            "muplimd", "muplim", "mupfollow", *units("mupfollowbias", 8)]),
    ("p", "DDA", ["mdtp", ("dummy", 4, 1), ("unit", "mdp1"), ("unit", "mdp2"), ("unit", "mdp2"),
                  ("unit", "mdp1"), ("dummy", 4, 1), "mdpd1", "mdpd2", "mdpf", "mdpv", "merr1", "merr2",
                  "mthr1", "mthr2"]),
    ("p", "bias and pump", ["mp0", "mibvalley", "mp3", "mpn3", "minvp3", "minvp4", "mfastsrc", "mfastsw",
                            "msplitsrc", "mlevelp", *units("mdownmir", 3), "mdownout", *units("mdownmir", 3),
                            *units("mdownlimd", 3), "mdownlim", *units("mdownlimd", 3),
                            *units("mupmir", 3), "mupcopy", *units("mupmir", 3)]),
    ("well", "balance split", ["msplitp", "msplitpd"]),
    ("cap", "capacitors", ["pk_chold", "vl_chold", "cloop1", "cloop2"]),
]

FINGER = 6.0  # widest finger, um
GAP = 1.6  # between active areas in a row
WELL_GAP = 8.0  # between the separate wells of a well row
PITCH = 0.7  # track pitch in a channel
TRUNK_PITCH = 0.8
RAIL = {"n": "VSS", "p": "VDD"}
PCELL = {"n": "nmos", "p": "pmos"}
PTAP = ("ptap1", 0.5)
NTAP = ("ntap1", 1.0)
TILE = 2.0  # tap tile width
# Tiles sit apart on a strip because abutted tiles put their contacts too close,
# and ntap tiles carry nBuLay, which needs 1.5 um of space.
TILE_GAP = {"ptap1": 0.4, "ntap1": 2.2}


def fingers(width):
    """Fewest fingers no wider than FINGER that split the width on the 10 nm grid."""
    count = 1
    while width / count > FINGER + 1e-9 or round(width * 100) % count:
        count += 1
    return count


def device(name):
    entry = DEVICES[name]
    kind, drain, gate, source, w, l, m = entry[:7]
    bulk = entry[7] if len(entry) > 7 else RAIL[kind]
    return kind, (drain, gate, source, bulk), w, l, m


def drawn_items():
    """Each row item as (row index, key, nets or None for a dummy, name)."""
    units = defaultdict(int)
    for _, _, items in ROWS:
        for item in items:
            if isinstance(item, tuple) and item[0] == "unit":
                units[item[1]] += 1
    drawn = []
    for index, (row_kind, _, items) in enumerate(ROWS):
        kind = "p" if row_kind == "well" else row_kind
        for item in items:
            if row_kind == "cap":
                top, bottom, w, l = CAPACITORS[item]
                drawn.append((index, ("cmim", w, l, 0), (top, bottom), item))
            elif isinstance(item, tuple) and item[0] == "dummy":
                _, w, l = item
                drawn.append((index, (PCELL[kind], w, l, fingers(w)), None, "dummy"))
            else:
                name = item[1] if isinstance(item, tuple) else item
                dkind, nets, w, l, m = device(name)
                assert dkind == kind, name
                width = round(w * m / (units[name] or 1), 3)
                drawn.append((index, (PCELL[kind], width, l, fingers(width)), nets, name))
    return drawn


def check_table():
    """Every schematic device drawn once, with its whole width."""
    width = defaultdict(float)
    for _, key, nets, name in drawn_items():
        if nets is not None and key[0] != "cmim":
            width[name] += key[1]
    for name in DEVICES:
        _, _, w, _, m = device(name)
        assert abs(width[name] - w * m) < 1e-6, (name, width[name], w * m)


def pcell_keys():
    keys = {key for _, key, _, _ in drawn_items()}
    taps = [(name, TILE, height, 0) for name, height in (PTAP, NTAP)]
    return sorted(keys) + taps + [(name, height, TILE, 0) for name, height in (PTAP, NTAP)]


def main():
    stage = sys.argv[1] if len(sys.argv) > 1 else "draw"
    check_table()
    if stage == "devices":
        BUILD.mkdir(parents=True, exist_ok=True)
        kit.pcells(pcell_keys(), DEVICE_GDS)
    elif stage == "draw":
        draw()
        print(f"wrote {LAYOUT_GDS}")
    elif stage == "plot":
        plot()


def channel_nets(row_kind, items):
    """Nets that need a track in the channel below a row."""
    nets = set()
    for _, key, terminals, name in items:
        if terminals is None:
            continue
        if row_kind == "cap":
            nets.update(terminals)
            continue
        drain, gate, source, bulk = terminals
        nets.update((drain, gate))
        if row_kind == "well":
            assert bulk == source, name
            nets.add(source)
        else:
            assert bulk == RAIL[row_kind], name
            if source != RAIL[row_kind]:
                nets.add(source)
    if row_kind in RAIL:
        nets.add(RAIL[row_kind])
    return sorted(nets)


def tap_column(top, cells, kind, x, y0, y1):
    """Kit tap tiles standing between the strips that span y0 to y1, left edge at x,
    joined on Metal1 over the strips' ends."""
    name, width = PTAP if kind == "n" else NTAP
    import gdstk

    tile = cells[kit.device_name((name, width, TILE, 0))]
    gap = TILE_GAP[name]
    count = max(0, int((y1 - y0 - 2 * width - gap) // (TILE + gap)))
    for index in range(count):
        top.add(gdstk.Reference(tile, (x, y0 + width + gap + index * (TILE + gap))))
    kit.box(top, kit.METAL[1], x, y0, x + width, y1)


def tap_strip(top, cells, kind, x0, x1, y):
    """Kit tap tiles in a line from x0 past x1 with their lower edge at y, joined on Metal1.
    Returns the strip's top edge and its end."""
    name, height = PTAP if kind == "n" else NTAP
    import gdstk

    tile = cells[kit.device_name((name, TILE, height, 0))]
    pitch = TILE + TILE_GAP[name]
    count = max(1, int(-(-(x1 - x0 - TILE) // pitch)) + 1)
    for index in range(count):
        top.add(gdstk.Reference(tile, (x0 + index * pitch, y)))
    end = x0 + (count - 1) * pitch + TILE
    kit.box(top, kit.METAL[1], x0, y, end, y + height)
    return y + height, end


def draw():
    import gdstk

    cells = kit.load_devices(DEVICE_GDS)
    top = gdstk.Cell("agc_detector")
    rows = defaultdict(list)
    for item in drawn_items():
        rows[item[0]].append(item)

    drops = []  # net, x, y, metal, row
    tracks = {}  # (row, net) -> y
    y = 0.0
    for index, (row_kind, _, _) in enumerate(ROWS):
        items = rows[index]
        nets = channel_nets(row_kind, items)
        for number, net in enumerate(nets):
            tracks[(index, net)] = y + 0.5 + number * PITCH
        channel_top = y + 0.5 + (len(nets) - 1) * PITCH + 0.5

        if row_kind == "cap":
            plate = channel_top + 2.9
            x = 0.0
            for _, key, (top_net, bottom_net), name in items:
                _, w, l, _ = key
                top.add(gdstk.Reference(cells[kit.device_name(key)], (x + 0.6, plate + 0.6)))
                drops.append((bottom_net, x + 1.6, plate + 0.3, 5, index))
                centre, island = x + 0.6 + w / 2, plate - 1.8
                kit.box(top, kit.METAL[5], centre - 0.9, island - 0.6, centre + 1.0, island + 0.6)
                kit.box(top, kit.TOPVIA1, centre + 0.29, island - 0.21, centre + 0.71, island + 0.21)
                kit.box(top, kit.TOPMETAL1, centre - 0.5, island - 0.7, centre + 1.5, plate + 2.1)
                drops.append((top_net, centre - 0.5, island, 5, index))
                x += w + 1.2 + 3.0
            break

        rail = RAIL.get(row_kind, "VDD")
        kind = "p" if row_kind == "well" else row_kind
        tap_y = channel_top + 0.3
        tap_height = (PTAP if kind == "n" else NTAP)[1]
        row_y = tap_y + tap_height + 1.0
        x = 0.0
        placed = []
        for _, key, terminals, name in items:
            cell = cells[kit.device_name(key)]
            dev = kit.Device(top, cell, x, row_y, name)
            placed.append((dev, terminals))
            x = dev.active[2] + (WELL_GAP if row_kind == "well" else GAP)
        row_top = max(dev.bounds[3] for dev, _ in placed)
        active_top = max(dev.active[3] for dev, _ in placed)

        if row_kind == "well":
            for dev, terminals in placed:
                x0, x1 = dev.active[0] - 0.5, dev.active[2] + 0.5
                strip_top, strip_end = tap_strip(top, cells, kind, x0, x1, tap_y)
                kit.box(top, kit.NWELL, x0 - 0.6, tap_y - 0.6, strip_end + 0.6, active_top + 0.5)
                dev.source_down(strip_top)
        else:
            # guard ring of the rail's taps around the row
            x_end = placed[-1][0].active[2] + 0.5 + tap_height + 0.6
            strip_top, strip_end = tap_strip(top, cells, kind, -2.6, x_end, tap_y)
            ring_top = row_top + 0.4
            tap_strip(top, cells, kind, -2.6, x_end, ring_top)
            for x in (-2.6, strip_end - tap_height):
                tap_column(top, cells, kind, x, tap_y, ring_top + tap_height)
            drops.append((rail, -1.2, tap_y + tap_height / 2, 1, index))
            row_top = ring_top + tap_height
            if kind == "p":
                kit.box(top, kit.NWELL, -3.2, tap_y - 0.6, strip_end + 0.6, row_top + 0.6)
                row_top += 0.6

        for dev, terminals in placed:
            if terminals is None:
                dev.tie_off()
                dev.source_down(strip_top)
                continue
            drain, gate, source, bulk = terminals
            drops.append((drain, *dev.drain, index))
            drops.append((gate, *dev.gate, index))
            if source == rail and row_kind != "well":
                dev.source_down(strip_top)
            else:
                dev.source_out()
                drops.append((source, *dev.source, index))
        y = max(row_top, active_top + 0.5) + 0.6

    # drops to the tracks
    for net, x, y0, metal, index in drops:
        y1 = tracks[(index, net)]
        kit.via(top, x, y0, min(metal, 3), max(metal, 3))
        kit.wire(top, 3, [(x, y0), (x, y1)])
        kit.via(top, x, y1, 3, 4)

    # trunks on Metal5 for nets with tracks in more than one channel
    channels = defaultdict(list)
    for (index, net), track in tracks.items():
        channels[net].append(track)
    spans = defaultdict(list)
    for net, x, _, _, index in drops:
        spans[(index, net)].append(x)
    trunks = {}
    taken = []
    for net in sorted(channels, key=lambda n: -len(channels[n])):
        if len(channels[net]) < 2:
            continue
        low, high = min(channels[net]), max(channels[net])
        pieces = [xs for (index, name), xs in spans.items() if name == net]

        def length(x):
            return sum(max(max(xs), x) - min(min(xs), x) for xs in pieces)

        ideal = min((x for xs in pieces for x in xs), key=length)
        for step in range(400):
            x = ideal + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1)
            if all(abs(x - tx) >= TRUNK_PITCH or high < tl - 0.5 or low > th + 0.5 for tx, tl, th in taken):
                break
        taken.append((x, low, high))
        trunks[net] = x
        kit.wire(top, 5, [(x, low), (x, high)])
        for track in channels[net]:
            kit.via(top, x, track, 4, 5)

    # tracks, with the gap between close via pads filled so it leaves no notch
    for (index, net), track in tracks.items():
        points = [x for n, x, _, _, i in drops if n == net and i == index]
        if net in trunks:
            points.append(trunks[net])
        points.sort()
        kit.wire(top, 4, [(points[0], track), (points[-1], track)])
        for left, right in zip(points, points[1:]):
            if 0 < right - left < 0.9:
                kit.box(top, kit.METAL[4], left, track - 0.2, right, track + 0.2)

    # port and held node labels, on the lowest track of each
    for net in PORTS:
        index, track = min(((i, t) for (i, n), t in tracks.items() if n == net), key=lambda it: it[1])
        x = min(x for n, x, _, _, i in drops if n == net and i == index)
        kit.label(top, 4, net, x, track)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    LAYOUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(LAYOUT_GDS))


def plot():
    import gdstk
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    library = gdstk.read_gds(str(LAYOUT_GDS))
    top = [cell for cell in library.top_level() if cell.name == "agc_detector"][0]
    colours = {kit.ACTIV: "#2e8b57", kit.GATPOLY: "#cc3333", kit.METAL[1]: "#3366cc",
               kit.METAL[2]: "#9966cc", kit.METAL[3]: "#cc9933", kit.METAL[4]: "#33aacc",
               kit.METAL[5]: "#999999", kit.NWELL: "#eeeecc", kit.TOPMETAL1: "#666666"}
    order = [kit.NWELL, kit.METAL[5], kit.TOPMETAL1, kit.ACTIV, kit.GATPOLY, kit.METAL[1], kit.METAL[2],
             kit.METAL[3], kit.METAL[4]]
    figure, axes = plt.subplots(figsize=(6, 7), dpi=110)
    polygons = top.get_polygons()
    for layer in order:
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) == layer:
                axes.fill(*zip(*polygon.points), color=colours[layer], linewidth=0,
                          alpha=0.35 if layer in (kit.NWELL, kit.METAL[5], kit.TOPMETAL1) else 0.8)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("agc_detector, drawn core")
    figure.tight_layout()
    PICTURE.parent.mkdir(exist_ok=True)
    figure.savefig(PICTURE)
    print(f"wrote {PICTURE}")


if __name__ == "__main__":
    main()
