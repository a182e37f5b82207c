# Crossed corners, outside CI: the short benches at slow transistors with low passives, fast
# transistors with high passives and the skewed processes, each at both supply and temperature ends.
# Every bench here prints both gain modes from one run, so the 30 dB rows are crossed too.
CROSSED_CORNERS = ss_low_rc,ff_high_rc,sf,fs
CROSSED_BENCHES = ac noise stability settle cm_kick startup

.PHONY: crossed

crossed: rtl layout
	$(SIGNOFF) sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 2 --out build/crossed
	$(SIGNOFF) sim corners/crossed.toml headroom --schematic --corner $(CROSSED_CORNERS) --at vdd=1.71 --at temp=-40,85 -j 2 --out build/crossed_headroom
	cat build/crossed/spec/table.md
