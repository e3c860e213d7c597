.. made by make datasheet (python3 scripts/datasheet.py build/char build/reference rasinel_sccerrb_1 sg13g2_dfrbp_1)

typ_1p20V_25C
~~~~~~~~~~~~~

CLK to Q at a clock slew of 0.1 ns into 30 fF; setup and hold at slews of 20 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - rasinel_sccerrb_1
     - sg13g2_dfrbp_1
     - Unit
   * - Area
     - 50.8032
     - 52.6176
     - um2
   * - CLK to Q rising
     - 409.923
     - 271.832
     - ps
   * - CLK to Q falling
     - 362.75
     - 259.53
     - ps
   * - Setup, D rising
     - -45
     - 166
     - ps
   * - Setup, D falling
     - 3
     - 149
     - ps
   * - Hold, D rising
     - 157
     - -15
     - ps
   * - Hold, D falling
     - 188
     - -31
     - ps
   * - D to Q (setup plus CLK to Q, worse edge)
     - 365.75
     - 437.832
     - ps
   * - CLK pin capacitance
     - 5.09938
     - 3.47994
     - fF
   * - Energy per cycle, data activity 0
     - 25.9793
     - 24.1971
     - fJ
   * - Energy per cycle, data activity 0.5
     - 45.2411
     - 42.055
     - fJ
   * - Energy per cycle, data activity 1
     - 64.5017
     - 58.9306
     - fJ

slow_1p08V_125C
~~~~~~~~~~~~~~~

CLK to Q at a clock slew of 0.1 ns into 30 fF; setup and hold at slews of 20 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - rasinel_sccerrb_1
     - sg13g2_dfrbp_1
     - Unit
   * - Area
     - 50.8032
     - 52.6176
     - um2
   * - CLK to Q rising
     - 647.522
     - 410.362
     - ps
   * - CLK to Q falling
     - 581.41
     - 400.72
     - ps
   * - Setup, D rising
     - -74
     - 283
     - ps
   * - Setup, D falling
     - 3
     - 246
     - ps
   * - Hold, D rising
     - 265
     - -14
     - ps
   * - Hold, D falling
     - 306
     - -41
     - ps
   * - D to Q (setup plus CLK to Q, worse edge)
     - 584.41
     - 693.362
     - ps
   * - CLK pin capacitance
     - 4.86615
     - 3.33977
     - fF
   * - Energy per cycle, data activity 0
     - 21.2114
     - 19.5049
     - fJ
   * - Energy per cycle, data activity 0.5
     - 36.6608
     - 33.7318
     - fJ
   * - Energy per cycle, data activity 1
     - 51.3543
     - 47.5077
     - fJ

fast_1p32V_m40C
~~~~~~~~~~~~~~~

CLK to Q at a clock slew of 0.1 ns into 30 fF; setup and hold at slews of 20 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - rasinel_sccerrb_1
     - sg13g2_dfrbp_1
     - Unit
   * - Area
     - 50.8032
     - 52.6176
     - um2
   * - CLK to Q rising
     - 278.814
     - 184.09
     - ps
   * - CLK to Q falling
     - 252.29
     - 179.8
     - ps
   * - Setup, D rising
     - -30
     - 108
     - ps
   * - Setup, D falling
     - 2
     - 89
     - ps
   * - Hold, D rising
     - 109
     - -19
     - ps
   * - Hold, D falling
     - 130
     - -21
     - ps
   * - D to Q (setup plus CLK to Q, worse edge)
     - 254.29
     - 292.09
     - ps
   * - CLK pin capacitance
     - 5.32289
     - 3.5787
     - fF
   * - Energy per cycle, data activity 0
     - 31.9596
     - 29.7445
     - fJ
   * - Energy per cycle, data activity 0.5
     - 56.1534
     - 51.4908
     - fJ
   * - Energy per cycle, data activity 1
     - 79.6458
     - 72.5775
     - fJ

