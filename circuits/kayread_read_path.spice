.subckt kayread_read_path VDD VSS BL IBIAS EN PRE_N SEL SAE STB BAL_N DOUT
XCORE VDD VSS BL BLREF IBIAS EN PRE_N SEL SAE STB BAL_N DOUT kayread_core
XREF VDD VSS BLREF kayread_reference
.ends kayread_read_path
