// -----------------------------------------------------------------------------
// bringup_test.h   bring-up code cases on the model
// -----------------------------------------------------------------------------
#pragma once

// Runs the cases and prints a line for each; returns the number failed.
int bringup_tests();
