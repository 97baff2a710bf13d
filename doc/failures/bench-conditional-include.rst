Bench conditions lost the kit's parameters through .if
======================================================

The first shared include of the bench conditions chose its supply and macro with ``.if`` blocks, so that
the loop bench could take the split macro and the ripple bench its own sine. Every bench then failed at
once: ngspice-45 reported dozens of undefined kit parameters (``rrdl``, ``cp1f``, ``crdlm3``) from the
combined models. Any ``.if`` in the deck, even ``.if (1 == 1)``, makes ngspice evaluate the model cards in
order, and the combined models refer to parameters that their rescap file defines later.

The include now holds no ``.if``. Every deck instantiates the macro itself, right after its netlist
include, and the ripple bench turns the shared supply into its sine with ``alter @vdd[sin]`` before the
transient. The macro comes ahead of the load, as it did before, because the kit draws its mismatch in
instance order and the samples stay the same only in that order.
