# Summer: no reset without a decision

After the comparator's clock was moved later, density at ff_hot and 0 V gave no ones at all. The
summer's top nodes had come out of the operating point at -0.13 V, where the StrongARM's NMOS pair
is off, so no decision was made, and the summer is reset only after a valid decision. The loop
stayed there for every cycle. rst now holds the summer reset as well, so the top nodes start at vcm
whatever the operating point gave them, and the run gives 128 ones, as the model does.
