MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ota bias

# LAYOUT
# Each script places the kit's generated devices and writes the GDS named by
# LAYOUT_GDS. Magic runs in a scratch folder, so that nothing it leaves lands in the tree.
.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -f $@
	mkdir -p build/layout/$*.work
	cd build/layout/$*.work && LAYOUT_GDS=$(CURDIR)/$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
		> ../$*.magic.log 2>&1 < /dev/null || { tail -n 40 ../$*.magic.log; exit 1; }
	test -s $@ || { echo "$@ not written"; tail -n 40 build/layout/$*.magic.log; exit 1; }

# PICTURES
.PHONY: layout-png
layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
