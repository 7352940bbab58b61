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
POST_CODES = range(16)
# data held as a repeated bit and as a transition bit, so that both switch states of the post tap are seen
STATES = {"steady": (1, 1), "transition": (1, 0)}


def main():
    corner = decks.corner_from_env("rl")
    try:
        table = {code: codes.levels(post=code) for code in POST_CODES}
        for code, levels in table.items():
            if codes.value(levels, "post") != code:
                raise codes.CodeError(f"the logic put out post {codes.value(levels, 'post')} for {code}")
        body = decks.code_sources(table[0], corner.vdd)
        for tag, (main_bit, post_bit) in STATES.items():
            body += decks.static_data(main_bit, post_bit, corner.vdd, tag)
        text = decks.product_netlist(corner.cells) + decks.channel_dc(corner.folder)
        title = "driver differential return loss at every post code"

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
        for code in POST_CODES:
            solve += [*decks.code_alters(table[code], corner.vdd), f"dc {lane.supply_ramp(corner.vdd)}",
                      f"write rl_ramp_p{code}.raw"]
        make = lambda options: decks.deck(title, warm, text, loaded, solve, options=options)  # noqa: E731
        _, cpu = decks.run_either(corner.folder, "rl_ramp", make, decks.OP_OPTIONS)
        for code in POST_CODES:
            ramp = spice.read_raw_last(corner.folder / f"rl_ramp_p{code}.raw")
            (corner.folder / f"rl_ramp_p{code}.raw").unlink()
            nodesets = [f".nodeset v({node})={value:.9g}" for node, value in ramp.items()
                        if not decks.held_by_source(node)]
            control = [*decks.code_alters(table[code], corner.vdd), "op", "set filetype=ascii",
                       f"write rl_start_p{code}.raw"]
            _, more = decks.run(corner.folder, f"rl_start_p{code}",
                                decks.deck(title, corner.header, text, loaded + nodesets, control,
                                           optran=decks.NEWTON_ONLY))
            cpu += more

        columns = [f"{part}(z_{tag})" for tag in STATES for part in ("real", "imag")]
        for code in POST_CODES:
            start = spice.read_raw_last(corner.folder / f"rl_start_p{code}.raw")
            nodesets = [f".nodeset v({node})={value:.9g}" for node, value in start.items()
                        if not decks.held_by_source(node) and not node.startswith(("rx", "xreceiver", "xchannel"))]
            # the receiver's 100 ohm carries the whole load current, since its centre tap is open
            held = [f"iload_{tag} txp_{tag} txn_{tag} dc {(start[f'rxp_{tag}'] - start[f'rxn_{tag}']) / 100:.9g}"
                    for tag in STATES]
            control = [*decks.code_alters(table[code], corner.vdd), f"ac lin 80 0.1g {FMAX:g}",
                       *[f"let z_{tag} = v(txp_{tag}) - v(txn_{tag})" for tag in STATES],
                       f"wrdata rl_p{code}.dat {' '.join(columns)}"]
            _, more = decks.run(corner.folder, f"rl_p{code}",
                                decks.deck(title, corner.header, text, lifted + held + nodesets, control))
            cpu += more
        impedances, frequency = {}, None
        for code in POST_CODES:
            data = spice.read_table(corner.folder / f"rl_p{code}.dat", columns, scale="frequency")
            frequency = data["frequency"]
            for tag in STATES:
                impedances[(code, tag)] = data[f"real(z_{tag})"] + 1j * data[f"imag(z_{tag})"]
        worst_db, worst_f, (worst_code, worst_state) = figures.worst_return_loss(frequency, impedances, FMAX)
        p0_db, _, _ = figures.worst_return_loss(
            frequency, {key: z for key, z in impedances.items() if key[0] == 0}, FMAX)
        z8 = impedances[(0, "steady")][np.argmin(np.abs(frequency - FMAX))]
        result = {
            "rl_max_db": worst_db,
            "rl_worst_ghz": worst_f / 1e9,
            "rl_worst_code": worst_code,
            "rl_worst_transition_state": int(worst_state == "transition"),
            "rl_p0_db": p0_db,
            "rl_p0_8ghz_db": float(figures.return_loss_db([z8])[0]),
            "cpu_s": cpu,
        }
    except (spice.SimulationError, MeasureError, codes.CodeError) as error:
        decks.fail("rl", error)
    decks.print_figures(result)


if __name__ == "__main__":
    main()
