badringsizer
============

badringsizer sizes the 528 MHz reference loop of a UWB local-oscillator chain and builds each block as schematic and layout in the IHP SG13G2 kit, where ``signoff`` judges it. These pages hold the project's own notes on the design.

.. toctree::
   :maxdepth: 1

   ring_vco
   converter
   sizer
   design_review
