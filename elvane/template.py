from dataclasses import dataclass

from .rules import RuleError


@dataclass(frozen=True)
class Template:
    """One pitch: row height, rails, ties, wells, device rows and tracks, in nanometres."""

    name: str
    height: int
    site: int
    rail_height: int
    tie_height: int
    tie_contact_pitch: int
    nwell_bottom: int
    nwell_side: int
    nwell_top: int
    psd_tie_top: int
    psd_side: int
    psd_bottom: int
    psd_top: int
    n_bottom: int            # NMOS Activ starts here and grows up
    n_top: int               # widest NMOS finger ends here
    p_top: int               # PMOS Activ ends here and grows down
    p_bottom: int            # widest PMOS finger starts here
    rows: tuple              # Metal1 routing rows, bottom to top
    gap_rows: tuple          # the rows between the device rows, where poly may run
    pin_width: int
    pin_rows: int            # rows that a pin strip spans at the least
    track_pitch: int         # OpenROAD's Metal1 grid

    @property
    def n_finger_max(self):
        return self.n_top - self.n_bottom

    @property
    def p_finger_max(self):
        return self.p_top - self.p_bottom

    def finger_max(self, kind):
        return self.n_finger_max if kind == "n" else self.p_finger_max


def contact_rows(low, high, rules):
    """Contact centres that fit between two Activ edges, from the low edge up."""
    enclosure = rules["Cnt_c"]
    size = rules["Cnt_a"]
    pitch = size + rules["Cnt_b"]
    rows = []
    centre = low + enclosure + size // 2
    while centre + size // 2 + enclosure <= high:
        rows.append(centre)
        centre += pitch
    return rows


def sg13g2_core(rules, n_finger=740, p_finger=1045):
    """The kit's CoreSite pitch, with device rows sized for the given widest fingers."""
    height = rules.row_height
    tie = 300
    tie_top = tie // 2
    vdd_tie_bottom = height - tie // 2

    psd_tie_top = tie_top + rules["pSD_c1"]
    psd_top = vdd_tie_bottom - rules["pSD_d1"]
    nwell_bottom = 1750
    psd_bottom = 1760

    n_bottom = psd_tie_top + max(rules["pSD_d"], rules["pSD_j"])
    n_limit = min(psd_bottom - rules["pSD_j"], nwell_bottom - rules["NW_d"])
    p_top = psd_top - rules["pSD_i"]
    p_limit = max(psd_bottom + rules["pSD_i"], nwell_bottom + rules["NW_c"])
    n_top = n_bottom + n_finger
    p_bottom = p_top - p_finger
    if n_top > n_limit or p_bottom < p_limit:
        raise RuleError(f"fingers of {n_finger} and {p_finger} nm do not fit the {height} nm row")

    # ROUTING ROWS
    pitch = rules["M1_a"] + rules["M1_b"]
    n_rows = contact_rows(n_bottom, n_top, rules)
    p_rows = sorted(p_top - (row - p_bottom) for row in contact_rows(p_bottom, p_top, rules))
    pad_clearance = rules["Cnt_e"] + rules["Cnt_a"] // 2
    first_gap = max(n_rows[-1] + pitch, n_top + pad_clearance)
    last_gap = p_rows[0] - pitch
    gap_rows = []
    row = first_gap
    while row <= last_gap:
        gap_rows.append(row)
        row += pitch
    if not gap_rows:
        raise RuleError("no routing row fits between the device rows")

    return Template(
        name="sg13g2_core",
        height=height,
        site=rules.site_width,
        rail_height=440,
        tie_height=tie,
        tie_contact_pitch=rules.site_width,
        nwell_bottom=nwell_bottom,
        nwell_side=rules["NW_e"],
        nwell_top=vdd_tie_bottom + tie + rules["NW_e"],
        psd_tie_top=psd_tie_top,
        psd_side=rules["pSD_c1"],
        psd_bottom=psd_bottom,
        psd_top=psd_top,
        n_bottom=n_bottom,
        n_top=n_top,
        p_top=p_top,
        p_bottom=p_bottom,
        rows=tuple(n_rows + gap_rows + p_rows),
        gap_rows=tuple(gap_rows),
        pin_width=max(rules.via1_metal1_short, rules["M1_a"]),
        pin_rows=2,
        track_pitch=rules.metal1_pitch,
    )
