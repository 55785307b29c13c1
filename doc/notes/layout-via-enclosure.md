# Layout: via enclosure in one direction

Vias painted as bare contact squares gave 3,292 Magic errors: via1 needs 0.06 um more metal1 and
via2 0.045 um more metal2 in one direction, and metal3 must enclose via2 by 0.065 um on all sides.
The via helpers now paint the lower metal longer along the wire it lands on (along the diffusion
strip for source and drain, along the bar for gates and tracks) and a metal3 pad 0.05 um larger
than via2; metal3 stubs are 0.5 um wide and at least 0.9 um apart.
