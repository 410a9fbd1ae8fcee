library (routed_view) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.20;
  cell (sg13g2_buf_1) {
    cell_leakage_power : 90.0;
  }
  cell (sg13g2_buf_4) {
    cell_leakage_power : 300.0;
  }
  cell (sg13g2_dfrbpq_1) {
    cell_leakage_power : 600.0;
  }
  cell (sg13g2_fill_1) {
    cell_leakage_power : 0;
  }
  cell (sg13g2_fill_2) {
    cell_leakage_power : 0;
  }
  cell (sg13g2_inv_1) {
    cell_leakage_power : 120.0;
  }
  cell (sg13g2_nand2_1) {
    cell_leakage_power : 150.0;
  }
  cell (sg13g2_tiehi) {
    cell_leakage_power : 60.0;
  }
}
