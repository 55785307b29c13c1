# Layout: MIM units too close to other metal3

The first MIM array had 354 Magic errors of capm.11: capm must keep 1.34 um from any metal3 that is
not its own bottom plate, and that includes the plate's own metal3 where it leaves the plate as a
stub. The columns now stand 2.5 um apart, each bottom plate leaves on metal3 at its right edge
(1.38 um from the capm), and the routing channels between rows keep their via pads 1.34 um from
the capm edges above and below. The single CMFB and sampling capacitors of es_ota1 follow the same
rules.
