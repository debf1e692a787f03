{#- ========================================================================================
    parts.spice.j2: parts shared by the sections and the VDTAs
    ========================================================================================
    A load of IT/2 is ratio/2 cascoded units of the reference branch's IB, each its own
    series pair as the mirror primitive draws it. -#}
{%- macro pair(qa, qb, c1, c2, e, per_side) %}
* pair, common-centroid in the layout: side 1 (Q{{ qa }}A ...) on INP, side 2 (Q{{ qb }}A ...) on INN
{%- for u in "ABCDEFGH"[:per_side] %}
XQ{{ qa }}{{ u }} {{ c1 }} INP {{ e }} VSS npn13G2 Nx=1 le=0.9u we=0.07u
{%- endfor %}
{%- for u in "ABCDEFGH"[:per_side] %}
XQ{{ qb }}{{ u }} {{ c2 }} INN {{ e }} VSS npn13G2 Nx=1 le=0.9u we=0.07u
{%- endfor %}
{%- endmacro %}
{%- macro cascode(n, out, c) %}
XMC{{ n }} {{ out }} VCAS {{ c }} VSS sg13_hv_nmos w={{ s.cas_w }}u l={{ s.cas_l }}u ng=1 m=1
{%- endmacro %}
{%- macro load(n, out) %}
{%- for u in "ABCDEFGH"[:load_units] %}
XML{{ n }}{{ u }} XL{{ n }}{{ u }} VBP VDD VDD sg13_hv_pmos w={{ s.p_w }}u l={{ s.p_l }}u ng=1 m=1
XMLC{{ n }}{{ u }} {{ out }} VBPC XL{{ n }}{{ u }} VDD sg13_hv_pmos w={{ s.pc_w }}u l={{ s.pc_l }}u ng=1 m=1
{%- endfor %}
{%- endmacro %}
{%- macro replica() %}
* VCAS replica, from IBA: VCAS sits one shift diode over ER, the emitter of a pair at VCM
* that copies the sections' emitter level; its collector CR sees what a section's collector
* sees through a cascode at VCAS. Sinks are half-width units of the IB diode.
XMRB PR IBA VSS VSS sg13_hv_nmos w={{ s.n_w / 2 }}u l={{ s.n_l }}u ng=1 m=1
XMRP PR PR VDD VDD sg13_hv_pmos w={{ s.p_w }}u l={{ s.p_l }}u ng=1 m=1
XMRQ VCAS PR VDD VDD sg13_hv_pmos w={{ s.p_w }}u l={{ s.p_l }}u ng=1 m=1
XMRD VCAS VCAS ER VSS sg13_hv_nmos w={{ s.shift_w }}u l={{ s.shift_l }}u ng=1 m=1
XMRC VDD VCAS CR VSS sg13_hv_nmos w={{ s.cas_w }}u l={{ s.cas_l }}u ng=1 m=1
XQRA CR VCM ER VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQRB CR VCM ER VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQRC CR VCM ER VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQRD CR VCM ER VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMRE1 ER IBA VSS VSS sg13_hv_nmos w={{ s.n_w / 2 }}u l={{ s.n_l }}u ng=1 m=1
XMRE2 ER IBA VSS VSS sg13_hv_nmos w={{ s.n_w / 2 }}u l={{ s.n_l }}u ng=1 m=1
{%- endmacro %}
