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

# the system bench measures the extremes of every net that a MOSFET touches
stress-measures:
	python3 -m linebuf.stress benches/system.spice 60u > benches/system_stress.spice
