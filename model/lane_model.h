#ifndef ELECTROLANE_LANE_MODEL_H
#define ELECTROLANE_LANE_MODEL_H

#ifdef __cplusplus
extern "C" {
#endif

/* 0 on success; nonzero after printing the reason to stderr. TX die figures (pulse, fext, pad
   levels) come from tx_params, RX die figures from rx_params; both may name the same file. */
int el_model_open(const char *tx_params, const char *rx_params, int lanes, int seed);
void el_model_close(void);

/* a scalar key of the RX file; NaN if unknown or no model is open */
double el_model_param(const char *key);

/* Calls below stop the process with a message on stderr when no model is open or an
   argument lies outside its range, because a wrong code must never pass quietly. */
void el_model_set_skew(int lane, double skew_ps);
void el_model_set_latency(int lane, int bits); /* 0..15 */
void el_model_set_codes(int lane, int coarse, int fine, int vref0, int vref1);
void el_model_set_drift(double drift_ps); /* every lane's sampling point moves later */

/* 0 none (also revives a dead forwarded clock), 1 closed eye, 2 sampler 1 offset beyond the
   ladder, 3 pad stuck low, 4 dead forwarded clock (lane ignored), 5 marginal lane (each
   decision flipped with probability 1e-4) */
void el_model_set_fault(int lane, int kind);
int el_model_clock_alive(void);

/* One 250 MHz cycle: 8 TX bits in (bit 0 first on the wire), 8 decisions out (bit 0 first in
   time, even bits from sampler 0 on CK, odd bits from sampler 1 on CKB). The decisions lag
   the bits by el_model_pipeline_words() calls plus the clock path, which bit slip absorbs. */
int el_model_word(int lane, int tx_word);

/* whole calls between a word going in and the decisions that can see it */
int el_model_pipeline_words(void);

#ifdef __cplusplus
}
#endif

#endif
