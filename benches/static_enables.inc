* ------------------------------------------------------------------------------
* static_enables.inc  --  enables held at en_level through 1 k
* ------------------------------------------------------------------------------

Venable  ens    0      {en_level}
Renb     ens    bias_en  1k
Rena     ens    amp_en   1k
Reng     ens    gate_en  1k
