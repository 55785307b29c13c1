# Benches: a drawn device cannot be probed

Once es_ota1 had its layout key, ota1_ac failed at every corner with "no such device or model name
m.xota.xmtail...": the benches simulate Magic's extraction, whose devices are renumbered, so the
tail current that ota1_ac, ota1_loop and density read through the tail's instance name no longer
exists. ota1_ac and ota1_loop now feed each OTA copy from its own 0 V source and check the copy's
supply current against 44.4 times its reference (the schematic gives 43.2 at ss_cold, 44.4 at tt
and 45.5 at ff_hot; the check allows 10%); density prints the tail's source-drain voltage from the
tail node, which keeps its schematic name.
