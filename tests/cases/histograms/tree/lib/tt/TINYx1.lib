library (ugrafit_TINYx1_tt) {
  /* made-up test input: the histograms read only the file's name */
}
