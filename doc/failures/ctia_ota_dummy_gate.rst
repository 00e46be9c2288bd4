CTIA OTA layout: dummy gate on the gate bar
===========================================

The first ctia_ota layout failed lvs in ``signoff extract signoff/core.toml
ctia_ota``: mirror was joined to fold1 and pbias to top1. In a device whose
gate is taken by one metal1 bar over the top pads, the bar ran on past the
last finger to leave the guard ring on the right, and so also covered the
pad of the dummy finger at that end, whose gate is tied to its outer strip.

Where the last finger is a dummy the bar now stops at the last real finger,
and the gate leaves through a via on that finger's pad. lvs then passed.
