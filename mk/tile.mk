# The block (issue 10): `ipmarg tile` and its sign-off. Everything goes to $(BUILD)/tile/<block>/ and
# $(BUILD)/signoff/<block>/.
#   make tile        16x16 with every assist: build, then DRC (full deck, antenna, density on the filled block),
#                    flat LVS against the netlister's netlist, Magic R+C extraction
#   make tile32      32x32: build, DRC and LVS (phase 2 of the brief)
#   make drc lvs pex CELL=sram16x16   each sign-off step alone (mk/signoff.mk dispatches blocks to ipmarg/tile)
TILE_ASSISTS ?= negbl,vddc_droop,sleep

.PHONY: tile tile32 tile-build tile-png

tile-build: $(STAMP)
	$(IPMARG) tile --rows 16 --cols 16 --assist $(TILE_ASSISTS) --out $(BUILD)

tile: tile-build
	$(MAKE) drc lvs pex CELL=sram16x16

tile32: $(STAMP)
	$(IPMARG) tile --rows 32 --cols 32 --assist $(TILE_ASSISTS) --out $(BUILD)
	$(MAKE) drc lvs CELL=sram32x32

# docs/tile_sram16x16.png (layout) and docs/tile_sram16x16_floorplan.png from a freshly built block
tile-png: $(STAMP)
	$(PY) -m ipmarg.tile.figures_cli
