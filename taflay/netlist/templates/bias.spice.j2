{#- ========================================================================================
    bias.spice.j2: a section's bias mirror and PMOS reference branch
    ======================================================================================== -#}
* PMOS reference branch of IT/4: stacked diodes, so the loads see the VSD of their reference
XMPR VBP VBP VDD VDD sg13_hv_pmos w={{ s.p_w }}u l={{ s.p_l }}u ng=1 m=1
XMPRC VBPC VBPC VBP VDD sg13_hv_pmos w={{ s.pc_w }}u l={{ s.pc_l }}u ng=1 m=1
* NMOS bias mirror from IB: the diode, the tail(s) of {{ ratio }} units, the reference sink
XMB IB IB VSS VSS sg13_hv_nmos w={{ s.n_w }}u l={{ s.n_l }}u ng=1 m=1
{%- for e in tails %}
XMT{{ loop.index }} {{ e }} IB VSS VSS sg13_hv_nmos w={{ s.n_w }}u l={{ s.n_l }}u ng=1 m={{ ratio }}
{%- endfor %}
XMR VBPC IB VSS VSS sg13_hv_nmos w={{ s.n_w }}u l={{ s.n_l }}u ng=1 m=1
* bypass of VBP and VBPC: {{ bypass.units }} sg13_hv_pmos gates each, their channels on VDD
{%- for n in range(bypass.units) %}
XMBP{{ n + 1 }} VDD VBP VDD VDD sg13_hv_pmos w={{ bypass.w }}u l={{ bypass.l }}u ng=1 m=1
{%- endfor %}
{%- for n in range(bypass.units) %}
XMBC{{ n + 1 }} VDD VBPC VDD VDD sg13_hv_pmos w={{ bypass.w }}u l={{ bypass.l }}u ng=1 m=1
{%- endfor %}
