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
     - 48.9888
     - 52.6176
     - um2
   * - CLK to Q rising
     - 427.806
     - 271.832
     - ps
   * - CLK to Q falling
     - 385.67
     - 259.53
     - ps
   * - Setup, D rising
     - -40
     - 166
     - ps
   * - Setup, D falling
     - 17
     - 149
     - ps
   * - Hold, D rising
     - 163
     - -15
     - ps
   * - Hold, D falling
     - 190
     - -31
     - ps
   * - D to Q (setup plus CLK to Q, worse edge)
     - 402.67
     - 437.832
     - ps
   * - CLK pin capacitance
     - 4.5715
     - 3.47994
     - fF
   * - Energy per cycle, data activity 0
     - 24.7618
     - 24.1971
     - fJ
   * - Energy per cycle, data activity 0.5
     - 44.8585
     - 42.055
     - fJ
   * - Energy per cycle, data activity 1
     - 63.474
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
     - 48.9888
     - 52.6176
     - um2
   * - CLK to Q rising
     - 684.287
     - 410.362
     - ps
   * - CLK to Q falling
     - 631.46
     - 400.72
     - ps
   * - Setup, D rising
     - -65
     - 283
     - ps
   * - Setup, D falling
     - 25
     - 246
     - ps
   * - Hold, D rising
     - 275
     - -14
     - ps
   * - Hold, D falling
     - 310
     - -41
     - ps
   * - D to Q (setup plus CLK to Q, worse edge)
     - 656.46
     - 693.362
     - ps
   * - CLK pin capacitance
     - 4.38138
     - 3.33977
     - fF
   * - Energy per cycle, data activity 0
     - 20.0732
     - 19.5049
     - fJ
   * - Energy per cycle, data activity 0.5
     - 35.8471
     - 33.7318
     - fJ
   * - Energy per cycle, data activity 1
     - 45.3135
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
     - 48.9888
     - 52.6176
     - um2
   * - CLK to Q rising
     - 290.518
     - 184.09
     - ps
   * - CLK to Q falling
     - 268.45
     - 179.8
     - ps
   * - Setup, D rising
     - -25
     - 108
     - ps
   * - Setup, D falling
     - 13
     - 89
     - ps
   * - Hold, D rising
     - 115
     - -19
     - ps
   * - Hold, D falling
     - 132
     - -21
     - ps
   * - D to Q (setup plus CLK to Q, worse edge)
     - 281.45
     - 292.09
     - ps
   * - CLK pin capacitance
     - 4.59465
     - 3.5787
     - fF
   * - Energy per cycle, data activity 0
     - 30.4983
     - 29.7445
     - fJ
   * - Energy per cycle, data activity 0.5
     - 55.3741
     - 51.4908
     - fJ
   * - Energy per cycle, data activity 1
     - 78.8486
     - 72.5775
     - fJ

