# Integrator sign in es_sc1 and es_sc2

With the inp-side sampling capacitor wired to sump (the OTA's non-inverting input) and Cf1 from sump to outn, a unit step of the input made outn rise: outp - outn moved by -b (u - v vref), and the feed-forward loop would have had the wrong sign. The OTA inverts from sump to outn, so a capacitor that charges sump drives outn.

The inp-side capacitor now feeds sumn, whose feedback capacitor goes to outp, and the inn side feeds sump. The ports and Cf1's connections are unchanged. A scratch step test with a transconductor stand-in for the OTA gives -0.09994 V with dp and +0.29987 V with dn for u = 0.3 V (ideal -0.1 and +0.3). es_sc2 is wired the same way and steps by +x1.
