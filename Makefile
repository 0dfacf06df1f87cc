CONFIG := signoff/linebuf.toml
CORNER := tt

.PHONY: test sim signoff stress-measures

# unit tests of the product's measurements and trim search
test:
	python3 -m pytest -q tests

# the whole buffer at one corner: power-up, pump start, idle and a 100 kHz tone
sim:
	signoff sim $(CONFIG) system --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# the system bench's device stress block, generated from the netlist
stress-measures:
	python3 -m linebuf.stress benches/system.spice > benches/system_stress.spice
