# Band hop of the whole transistor deck at tt and N = 16, outside CI

BAND_HOP_CONFIG := studies/band_hop.toml
BAND_HOP_DIR := build/band_hop

.PHONY: band-hop

# The run is kept with its exit status, because the record keeps misses.
band-hop: cosim gds
	@mkdir -p $(BAND_HOP_DIR)
	@echo "== signoff sim $(BAND_HOP_CONFIG) band_hop --corner tt"
	@signoff sim $(BAND_HOP_CONFIG) band_hop --corner tt --out $(BAND_HOP_DIR)/run > $(BAND_HOP_DIR)/tt.log.part 2>&1; \
	status=$$?; echo "exit status $$status" >> $(BAND_HOP_DIR)/tt.log.part; \
	mv $(BAND_HOP_DIR)/tt.log.part $(BAND_HOP_DIR)/tt.log; tail -n 14 $(BAND_HOP_DIR)/tt.log
