#pragma once

#include <string>
#include <vector>

#include "characterise/stimulus.h"
#include "spice/simulator.h"

namespace overdrive::characterise {

struct BufferLimits {
  double slew_pct = 1;   // the pin's slew against the stated one
  double delay_pct = 3;  // a capacitor's delay against the real pin's
  int runs = 12;         // of the input ramp search, bracket ends included
};

struct CapacitorDelay {
  double farads = 0;
  double delay = 0;           // seconds, buffer input threshold to output threshold
  double slew = 0;            // seconds between the slew thresholds
  double difference_pct = 0;  // against the delay into the real pin
  bool pass = false;
};

struct BufferCheck {
  std::string cell;
  std::string pin;
  bool rising = true;
  double stated_slew = 0;
  double input_slew = 0;  // of the buffer's input ramp, between the slew thresholds
  double input_ramp = 0;  // the same ramp from rail to rail
  int runs = 0;           // of the search
  double pin_delay = 0;
  double pin_slew = 0;
  std::vector<CapacitorDelay> capacitors;

  bool pass() const;
};

// A capacitor's delay against the real pin's, in percent of the real pin's
double delay_difference_pct(double delay, double pin_delay);

// The kit's sg13g2_buf_1 drives the pin, with the cell in the side state of its capacitance bench (set-up steps
// timed from 'axis' as there), and we search the buffer's straight input ramp until the pin moves in the stated
// slew. The same buffer and ramp then drive each capacitor, which passes when its delay is within delay_pct of the
// delay into the real pin. The ramp stays within the slews of the kit's delay grid (18.6 ps to 2.51 ns at tt), and
// a stated slew out of reach there throws.
BufferCheck check_buffer(spice::Simulator& simulator, const DeckContext& context, const TimeAxis& axis,
                         const std::string& pin, bool rising, double stated_slew, const std::vector<double>& capacitors,
                         const BufferLimits& limits = {});

}  // namespace overdrive::characterise
