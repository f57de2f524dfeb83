# ngspice: a node of an instance line with about 100+ nodes that matches a .param name is cut off

Seen: kompa_core_tb, the core's supply current from VVDD was exactly 0; `listing expand` showed the
cells' VDD node as `{vdd}`, powered only through the WS-side PMOS junctions from the WS sources.

Cause: ngspice-45 (numparam) wraps in braces a node token of an X line with more than about 100 nodes
(90 worked, 100 failed, in a small test) when the token equals a .param name (here `.param vdd` and the
node VDD). The wrapped name is a new, unconnected node. kompa_core has 115 ports, VDD among the last.
The formal name in the .subckt line does not matter; the instance line's actual node does.

Fix: decks that instantiate kompa_core must not pass a node whose name equals a parameter name:
kompa_core_tb calls the array supply node VDDA. The same holds for kompa_top's decks if they define
`.param vdd` (or vddp, vss) and pass VDD to kompa_core in one instance line.
