from gaumira.tech import GRID, rule

# gate heads
HEAD_CONTACT = max(rule("polycont_pdiff_space"), rule("polycont_diff_space")) + 15
HEAD_POLY = HEAD_CONTACT + rule("licon_size") + rule("poly_licon_enclosure_one_way")
HEAD_NPC = HEAD_CONTACT + rule("licon_size") + rule("npc_licon_enclosure")
HEAD_REACH = HEAD_NPC
# npc past a gate's end, whose last contact sits at the poly enclosure
NPC_PAST_GATE = rule("npc_licon_enclosure") - rule("poly_licon_enclosure")
# a second gate strap sits this far above the first, one met1 bar and its space
STRAP_PITCH = rule("licon_size") + 2 * rule("met1_mcon_enclosure_adjacent") + rule("met1_space")

# net tracks under a row
TRACK = rule("via_size") + 2 * rule("met2_via_enclosure_adjacent")
TRACK_PITCH = TRACK + 200
CLEAR = 400
TAP_CLEAR = 300

# tap ring sides, bars and strips
TAP = rule("licon_size") + 2 * rule("tap_licon_enclosure_one_way")


def below(tracks):
    """Height from the tap under a row to its diffusion: the track channel or the dummy heads."""
    return max(CLEAR + tracks * TRACK_PITCH, HEAD_REACH + TAP_CLEAR)


def above(straps):
    """Height from a row's diffusion to the tap over it: the gate heads and their straps."""
    return HEAD_NPC + (straps - 1) * STRAP_PITCH + TAP_CLEAR


def tapped_w_nm(rows):
    """Widest w on the grid that keeps every diffusion within the latch-up reach of a tap contact.

    Each row lies between two tap bars or strips, and rows lists the tracks and gate straps of
    each kind of row in the cell. Magic grows every tap contact by the reach, counted from the
    contact's centre (14.915 um from its edge), as a square, so only the height between the
    centre lines of the two taps counts. The contacts lie on the centre line of a bar.
    """
    if not rows:
        raise ValueError("tapped_w_nm: no rows given")
    for tracks, straps in rows:
        if tracks < 1 or straps < 1:
            raise ValueError(f"tapped_w_nm: a row has {tracks} tracks and {straps} straps, at least 1 of each")
    span = 2 * rule("latchup_tap_reach") - TAP
    widest = min(span - below(tracks) - above(straps) for tracks, straps in rows)
    return widest - widest % GRID
