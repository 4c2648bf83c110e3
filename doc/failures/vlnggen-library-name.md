# vlnggen output name and exit status

With only .sv sources on its command line, vlnggen built the library as a hidden file named `.so` in a folder `_obj_dir`, because it takes the output name from the first source ending in .v. The build script now copies the wrapper into its work folder as karvane_cal_cosim.v, which gives karvane_cal_cosim.so.

vlnggen also exits with status 0 when Verilator or the compiler fails. The build script therefore checks the log for errors and the library for existence, and it deletes any earlier library first so that a failed build never leaves a stale one behind.
