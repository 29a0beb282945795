.subckt kayread_ibias_source VSUP VSS IBIAS
IREF ref VSS 1u
XMP1 ref ref VSUP VSUP sg13_lv_pmos w=2u l=4u     ; long L for output resistance
XMP2 IBIAS ref VSUP VSUP sg13_lv_pmos w=2u l=4u
CWIRE IBIAS VSS 50f                                ; bias line routed across the chip
.ends kayread_ibias_source
