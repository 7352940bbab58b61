#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from durbridge import codes, lane, spice  # noqa: E402
from durbridge import driver_decks as decks  # noqa: E402
from durbridge import driver_figures as figures  # noqa: E402
from durbridge.measure import MeasureError  # noqa: E402

FMAX = 8e9
# (pre units, post units) of each code set, each at the tail code that holds the peak: the
# reset codes, the largest post code of the two-tap driver, the block benches' codes, the most
# units at tail code 3 and every unit enabled
TAPS = {"reset": (0, 0), "p15": (0, 15), "block": (codes.BLOCK_PRE_CODE, codes.BLOCK_POST_CODE),
        "q7p15": (7, 15), "full": (codes.PRE_UNITS, codes.POST_UNITS)}
# data held as (dpre, dmain, dpost): a steady run, the bit after a transition, the bit before
# one and a lone bit, so that every switch state of the pre and post taps is seen
STATES = {"steady": (1, 1, 1), "after": (1, 1, 0), "before": (0, 1, 1), "lone": (0, 1, 0)}


def main():
    corner = decks.corner_from_env("rl")
    try:
        table = {}
        for code, (pre, post) in TAPS.items():
            table[code] = codes.levels(pre=pre, post=post, tail=codes.peak_tail(pre, post))
            if (codes.units(table[code], "pre"), codes.units(table[code], "post")) != (pre, post):
                raise codes.CodeError(f"the logic put out {codes.units(table[code], 'pre')} pre and "
                                      f"{codes.units(table[code], 'post')} post units for {pre} and {post}")
        body = decks.code_sources(table["reset"], corner.vdd)
        for tag, (pre_bit, main_bit, post_bit) in STATES.items():
            body += decks.static_data(main_bit, post_bit, corner.vdd, tag, pre=pre_bit)
        text = decks.product_netlist(corner.cells) + decks.channel_dc(corner.folder)
        title = "driver differential return loss at the reset, block and full tap codes"

        # Each code's operating point comes from a warm sweep with the load on the pads. The AC
        # run then replaces the load by a current source of the current that it drew, which
        # keeps that operating point and leaves the pads alone, and starts from nodesets at it.
        # Chokes that lifted the load made the operating point fail at ss_hot.
        loaded = body + [line for tag in STATES for line in decks.driver_copy(tag, load="dc")]
        lifted = body + [line for tag in STATES for line in decks.driver_copy(tag, load="none")]
        lifted += [f"itest_{tag} txn_{tag} txp_{tag} dc 0 ac 1" for tag in STATES]
        # Each code's supply is ramped at 25 C and Newton then starts at the corner from the
        # ramp's last point, as in decks.corner_states. A warm sweep from a fresh 25 C point
        # failed at ff_hot at P = 13 once the pseudo-transient was refused.
        warm = Path(corner.folder) / "rl_header_warm.spice"
        warm.write_text(lane.warm_header(Path(corner.header).read_text()))
        solve = ["set filetype=ascii"]
        for code in TAPS:
            solve += [*decks.code_alters(table[code], corner.vdd), f"dc {lane.supply_ramp(corner.vdd)}",
                      f"write rl_ramp_{code}.raw"]
        make = lambda options: decks.deck(title, warm, text, loaded, solve, options=options)  # noqa: E731
        _, cpu = decks.run_either(corner.folder, "rl_ramp", make, decks.OP_OPTIONS)
        for code in TAPS:
            ramp = spice.read_raw_last(corner.folder / f"rl_ramp_{code}.raw")
            (corner.folder / f"rl_ramp_{code}.raw").unlink()
            nodesets = [f".nodeset v({node})={value:.9g}" for node, value in ramp.items()
                        if not decks.held_by_source(node)]
            control = [*decks.code_alters(table[code], corner.vdd), "op", "set filetype=ascii",
                       f"write rl_start_{code}.raw"]
            _, more = decks.run(corner.folder, f"rl_start_{code}",
                                decks.deck(title, corner.header, text, loaded + nodesets, control,
                                           optran=decks.NEWTON_ONLY))
            cpu += more

        columns = [f"{part}(z_{tag})" for tag in STATES for part in ("real", "imag")]
        for code in TAPS:
            start = spice.read_raw_last(corner.folder / f"rl_start_{code}.raw")
            nodesets = [f".nodeset v({node})={value:.9g}" for node, value in start.items()
                        if not decks.held_by_source(node) and not node.startswith(("rx", "xreceiver", "xchannel"))]
            # the receiver's 100 ohm carries the whole load current, since its centre tap is open
            held = [f"iload_{tag} txp_{tag} txn_{tag} dc {(start[f'rxp_{tag}'] - start[f'rxn_{tag}']) / 100:.9g}"
                    for tag in STATES]
            control = [*decks.code_alters(table[code], corner.vdd), f"ac lin 80 0.1g {FMAX:g}",
                       *[f"let z_{tag} = v(txp_{tag}) - v(txn_{tag})" for tag in STATES],
                       f"wrdata rl_{code}.dat {' '.join(columns)}"]
            _, more = decks.run(corner.folder, f"rl_{code}",
                                decks.deck(title, corner.header, text, lifted + held + nodesets, control))
            cpu += more
        impedances, frequency = {}, None
        for code in TAPS:
            data = spice.read_table(corner.folder / f"rl_{code}.dat", columns, scale="frequency")
            frequency = data["frequency"]
            for tag in STATES:
                impedances[(code, tag)] = data[f"real(z_{tag})"] + 1j * data[f"imag(z_{tag})"]
        worst_db, worst_f, (worst_code, worst_state) = figures.worst_return_loss(frequency, impedances, FMAX)
        result = {
            "rl_max_db": worst_db,
            "rl_worst_ghz": worst_f / 1e9,
            "rl_worst_pre_units": TAPS[worst_code][0],
            "rl_worst_post_units": TAPS[worst_code][1],
            "rl_worst_state": list(STATES).index(worst_state),
        }
        for code in TAPS:
            result[f"rl_{code}_db"], _, _ = figures.worst_return_loss(
                frequency, {key: z for key, z in impedances.items() if key[0] == code}, FMAX)
        z8 = impedances[("reset", "steady")][np.argmin(np.abs(frequency - FMAX))]
        result["rl_reset_8ghz_db"] = float(figures.return_loss_db([z8])[0])
        result["cpu_s"] = cpu
    except (spice.SimulationError, MeasureError, codes.CodeError) as error:
        decks.fail("rl", error)
    decks.print_figures(result)


if __name__ == "__main__":
    main()
