export DESIGN_NAME = uptide_regs
export PLATFORM    = ihp-sg13g2

BLOCK  := $(abspath $(dir $(DESIGN_CONFIG)))
UPTIDE := $(abspath $(BLOCK)/..)
UPTIDE_CELLS := $(basename $(notdir $(wildcard $(UPTIDE)/lef/uptide_*.lef)))

export VERILOG_FILES = $(BLOCK)/uptide_regs.v
export SDC_FILE      = $(BLOCK)/constraint.sdc

# UPTIDE VIEWS
# The platform reads LIB_FILES from TYP_LIB_FILES, which takes ADDITIONAL_TYP_LIBS.
export ADDITIONAL_LEFS      += $(foreach cell,$(UPTIDE_CELLS),$(UPTIDE)/lef/$(cell).lef)
export ADDITIONAL_LIBS      += $(UPTIDE)/lib/uptide_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS  += $(UPTIDE)/lib/uptide_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(UPTIDE)/lib/uptide_slow_1p08V_125C.lib
export ADDITIONAL_GDS       += $(foreach cell,$(UPTIDE_CELLS),$(UPTIDE)/build/gds/$(cell).gds)
export DFF_MAP_FILE          = $(BLOCK)/dff_map.v

# FLOORPLAN
# The platform's power ring needs a core of about 100 um.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 22.08 22.68 127.68 127.26
export PLACE_DENSITY = 0.50

# Decap cells break M1.b in the kit's deck, so rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export USE_FILL = 1
export OR_SEED = 1
