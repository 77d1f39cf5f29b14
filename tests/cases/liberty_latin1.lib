library (nokit) {
  /* café */
}
